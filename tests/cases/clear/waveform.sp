clear waveform with known edges

* Both chains are released 25 ps into a 50 ps ramp. c1_a crosses vdd/2 at 1.55 ns and 6.55 ns into every
* period, c1_b 200 ps later. Chain a is released at 24.325 ns, so 2.225 ns before c1_a falls, and chain b
* at 29.325 ns, so 2.425 ns before c1_b rises. q1_a bumps to 50 mV and q1_b to 80 mV before either loads,
* and they rise through vdd/2 at 41.85 and 41.95 ns, 300 and 200 ps after their outputs rise in period 4.

.param vdd=1.2
vsupply vdd 0 {vdd}
vclear_a clr_a 0 pwl(0 1.2 24.3n 1.2 24.35n 0)
vclear_b clr_b 0 pwl(0 1.2 29.3n 1.2 29.35n 0)
vc1_a c1_a 0 pwl(0 0
+ 21.5n 0 21.6n 1.2 26.5n 1.2 26.6n 0
+ 31.5n 0 31.6n 1.2 36.5n 1.2 36.6n 0
+ 41.5n 0 41.6n 1.2 46.5n 1.2 46.6n 0
+ )
vc1_b c1_b 0 pwl(0 0
+ 21.7n 0 21.8n 1.2 26.7n 1.2 26.8n 0
+ 31.7n 0 31.8n 1.2 36.7n 1.2 36.8n 0
+ 41.7n 0 41.8n 1.2 46.7n 1.2 46.8n 0
+ )
vq1_a q1_a 0 pwl(0 0 30n 0 30.5n 0.05 31n 0 41.8n 0 41.9n 1.2)
vq1_b q1_b 0 pwl(0 0 33n 0 33.5n 0.08 34n 0 41.9n 0 42n 1.2)
