positive feedback loop with Tian injection at node x
* ------------------------------------------------------------------------------
* positive_loop.sp -- Two pole RC loop with positive feedback
* ------------------------------------------------------------------------------
* The two pole loop with its gain stage made non-inverting, so T(0) = -100
* and no phase margin can be measured.

.option num_threads=1

* forward path
Egain  amp  0    x   0   200
R1     amp  p1   10k
C1     p1   0    10n
Ebuf   buf  0    p1  0   1
R2     buf  ret  10k
C2     ret  0    200p
Rload  x    0    10k

* injection pair, Vi positive at x and Ii driving into x
Vi     x    ret  dc 0 ac 1
Ii     0    x    dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 100 10 10meg
wrdata inject_voltage.txt v(x) i(vi)
alter vi acmag=0
alter ii acmag=1
ac dec 100 10 10meg
wrdata inject_current.txt v(x) i(vi)
.endc

.end
