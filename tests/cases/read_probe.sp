wrdata tables of known value for read_table
* ------------------------------------------------------------------------------
* read_probe.sp -- Real and complex wrdata tables of known value
* ------------------------------------------------------------------------------
* The RC corner is placed at exactly 1 kHz, so v(out) = 0.5 - 0.5j and
* i(v1) = -0.5m - 0.5mj there. The divider halves the swept voltage.
* rc_ac.txt and divider_dc.txt beside this deck were written by it (ngspice -b
* in this folder) and are kept as committed test inputs.

.option num_threads=1

* RC low pass
V1     in   0    dc 0 ac 1
R1     in   out  1k
C1     out  0    159.15494309189535n

* divider
V2     top  0    dc 0
R2     top  mid  1k
R3     mid  0    1k

.control
set wr_singlescale
set wr_vecnames
ac lin 3 500 1500
wrdata rc_ac.txt v(out) i(v1)
dc v2 0 1 0.25
wrdata divider_dc.txt v(mid) i(v2)
.endc

.end
