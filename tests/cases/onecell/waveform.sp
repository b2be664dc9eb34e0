onecell waveform with known edges

* Every c0 edge crosses vdd/2 at 1.2 ns and 6.2 ns into its period. The c2 edges follow by 1300 ps in the
* warm-up period, then rising by 996, 996, 1000 and 1120 ps and falling by 996, 1040, 1150 and 1150 ps,
* so dd_ps = 120, dd_fall_ps = 110, delay0_ps = 1000, delay1_ps = 1120, fall0_ps = 1040 and
* skew_ps = (1040 - 1000) / 2 = 20. Q rises at 33 ns, in period 3.
* The slow node falls 400 ps after c0 rises in period 3 and 480 ps after it in period 4, so
* dd_slow_ps = 80 and passive_share = 80 / 120 = 0.667.
* The peak cell draws 7 uA from its own supply in period 1 and 9 uA in period 4, so current_ua = 8.

.param vdd=1.2
vsupply vdd 0 {vdd}
vdut vddd 0 {vdd}
idut vddd 0 pwl(0 7u 25n 7u 25.1n 9u)
vc0 c0 0 pwl(0 0
+ 1.15n 0 1.25n 1.2 6.15n 1.2 6.25n 0
+ 11.15n 0 11.25n 1.2 16.15n 1.2 16.25n 0
+ 21.15n 0 21.25n 1.2 26.15n 1.2 26.25n 0
+ 31.15n 0 31.25n 1.2 36.15n 1.2 36.25n 0
+ 41.15n 0 41.25n 1.2 46.15n 1.2 46.25n 0
+ )
vc2 c2 0 pwl(0 0
+ 2.45n 0 2.55n 1.2 7.45n 1.2 7.55n 0
+ 12.146n 0 12.246n 1.2 17.146n 1.2 17.246n 0
+ 22.146n 0 22.246n 1.2 27.19n 1.2 27.29n 0
+ 32.15n 0 32.25n 1.2 37.3n 1.2 37.4n 0
+ 42.27n 0 42.37n 1.2 47.3n 1.2 47.4n 0
+ )
vq q1 0 pwl(0 0 32.95n 0 33.05n 1.2)
vs xdut.s 0 pwl(0 1.2 31.55n 1.2 31.65n 0 36.5n 0 36.6n 1.2 41.63n 1.2 41.73n 0 46.5n 0 46.6n 1.2)
