Bitcell yield results
=====================

These results were written by ``python3 -m yieldest.long --out doc/yield_results.rst`` at revision fb42137-dirty, in 80.5 minutes on 2 workers. Each failure region had its own minimum-norm search and 3000 samples of a unit Gaussian centred on its failure point. The sphere check drew 3000 points a region at 1.1 times the region's beta, and the ordinary Monte Carlo of the read margin drew 2000 cells a corner. Seeds start at 1. Every figure is from the schematic.

Each threshold sigma is the kit's closed-form mismatch at the drawn size.

==========  =====  =====  =====  =====  =====  =====
device      pd0    pd1    pu0    pu1    pg0    pg1
==========  =====  =====  =====  =====  =====  =====
sigma (mV)  24.33  24.33  23.33  23.33  55.45  55.45
==========  =====  =====  =====  =====  =====  =====

======  =======  =======  ========
corner  process  vdd (V)  temp (C)
======  =======  =======  ========
ss      ss       1.62     -40
ff      ff       1.98     125
======  =======  =======  ========

Write failure
-------------

======  ======  =====  =========  =========  =======  ========  ==============================================
corner  region  beta   p_fail     rel_error  samples  failures  failure point, sigma (pd0 pd1 pu0 pu1 pg0 pg1)
======  ======  =====  =========  =========  =======  ========  ==============================================
ss      write0  9.746  8.269e-23  0.065      3000     1520      +0.00 -0.90 +1.58 -0.00 +9.40 +1.80
ss      write1  9.746  8.852e-23  0.064      3000     1454      -0.90 +0.00 -0.00 +1.58 +1.80 +9.40
ss      both           1.712e-22  0.046      6000     2974
======  ======  =====  =========  =========  =======  ========  ==============================================

The worst of the corners run is ss, with p_fail 1.712e-22 (relative error 0.046).

On the sphere, a failure is unexplained when it lies more than twice the flat-surface cone angle from its region's failure point. A further region as likely as the one found would hold 0.23% of the sphere, which is about 6.8 of the 3000 points, so it would show up as unexplained failures.

======  ======  ======  =======  ========  ===========  ==================
corner  region  radius  samples  failures  unexplained  widest angle (deg)
======  ======  ======  =======  ========  ===========  ==================
ss      write0  10.720  3000     7         0            24.5
ss      write1  10.720  3000     4         0            20.0
======  ======  ======  =======  ========  ===========  ==================

Read-SNM failure
----------------

======  ======  ======  =========  =========  =======  ========  ==============================================
corner  region  beta    p_fail     rel_error  samples  failures  failure point, sigma (pd0 pd1 pu0 pu1 pg0 pg1)
======  ======  ======  =========  =========  =======  ========  ==============================================
ff      eye_q0  14.452  1.218e-47  0.079      3000     1468      +6.79 -7.53 +0.01 -0.50 -10.29 +0.00
ff      eye_q1  14.452  1.440e-47  0.078      3000     1520      -7.53 +6.79 -0.50 +0.01 +0.00 -10.29
ff      both            2.658e-47  0.056      6000     2988
======  ======  ======  =========  =========  =======  ========  ==============================================

The worst of the corners run is ff, with p_fail 2.658e-47 (relative error 0.056).

On the sphere, a failure is unexplained when it lies more than twice the flat-surface cone angle from its region's failure point. A further region as likely as the one found would hold 0.23% of the sphere, which is about 6.8 of the 3000 points, so it would show up as unexplained failures.

======  ======  ======  =======  ========  ===========  ==================
corner  region  radius  samples  failures  unexplained  widest angle (deg)
======  ======  ======  =======  ========  ===========  ==================
ff      eye_q0  15.897  3000     5         0            22.1
ff      eye_q1  15.897  3000     10        0            24.3
======  ======  ======  =======  ========  ===========  ==================

The ordinary Monte Carlo fits a Gaussian to the smaller eye of each cell, and separately to each eye with the two tails added. Both extrapolations are printed beside the importance-sampled figure, each with the signed factor between them in decades (log10 of the Gaussian over the importance-sampled probability). A negative factor means that the Gaussian counts fewer failures, so it overstates the yield.

======  =====  =========  ==========  =====================  =======  ==================  =======  ==================
corner  cells  mean (mV)  sigma (mV)  Gaussian, smaller eye  decades  Gaussian, each eye  decades  importance sampled
======  =====  =========  ==========  =====================  =======  ==================  =======  ==================
ff      2000   358.1      17.9        2.935e-89              -41.96   1.197e-51           -4.35    2.658e-47
======  =====  =========  ==========  =====================  =======  ==================  =======  ==================
