two pole loop with Tian injection at node x
* ------------------------------------------------------------------------------
* two_pole_loop.sp -- Two pole RC loop of known phase margin
* ------------------------------------------------------------------------------
* An inverting gain of 200 drives two buffered RC poles, and the second pole
* is loaded by Rload through the break, so the loop gain is
*   T(s) = A0 / ((1 + s/w1) (1 + s/w2))
*   A0   = 200 * 10k / (10k + 10k)          = 100
*   f1   = 1 / (2 pi * 10k * 10n)           = 1591.549 Hz
*   f2   = 1 / (2 pi * (10k || 10k) * 200p) = 159154.9 Hz
* |T| = 1 where (1 + (f/f1)^2) (1 + (f/f2)^2) = A0^2, a quadratic in f^2
* whose root gives fc = 125112.6 Hz. The margin is
*   PM   = 180 - atan(fc/f1) - atan(fc/f2) = 180 - 89.2712 - 38.1711
*        = 52.558 deg

.option num_threads=1

* forward path
Egain  amp  0    0   x   200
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
