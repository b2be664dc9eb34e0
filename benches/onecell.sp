onecell bench: dca_cell_u16 between a driving and a loading cell

* supplies, the peak cell on its own
vsupply vdd 0 {vdd}
vdut vddd 0 {vdd}

* clock and its buffer
vclock clk 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
xbuffer_n1 clk_b clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xbuffer_p1 clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbuffer_n2 c_in clk_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xbuffer_p2 c_in clk_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* clear and shift input
* The shift input rises while c1 is high in period 2, as q of the next cell does in the array, and Q is
* loaded with 1 on the rising edge of period 3. The two Q = 0 edges compared after the warm-up then meet
* the same data in the flop.
vclear clr 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
vshift d 0 pwl(0 0 25n 0 25.05n {vdd})

* cells
xdrv c_in c0 0 q0 clr vdd 0 dca_cell_u16
xdut c0 c1 d q1 clr vddd 0 dca_cell_u16
xload c1 c2 0 q2 clr vdd 0 dca_cell_u16
xend c2 c3 0 q3 clr vdd 0 dca_cell_u16

.control
set num_threads=1
save c0 c2 q1 vdd v(xdut.s) i(vdut)
* A 20 ps step limit with KLU gives the steps of a 5 ps run within 0.1 ps at tt, ss, ff and slow-cold,
* in a sixth of its time.
tran 50p 51n 0 20p

* edges of each period
let half = v(vdd)[0] / 2
foreach period 0 1 2 3 4
  let start = $period * 10n
  let stop = start + 10n
  meas tran c0_rise_$period when v(c0)=$&half rise=1 from=$&start to=$&stop
  meas tran c2_rise_$period when v(c2)=$&half rise=1 from=$&start to=$&stop
  meas tran c0_fall_$period when v(c0)=$&half fall=1 from=$&start to=$&stop
  meas tran c2_fall_$period when v(c2)=$&half fall=1 from=$&start to=$&stop
end
meas tran q_rise when v(q1)=$&half rise=1
* slow node of the peak cell on the two edges of the step
meas tran s_fall_3 when v(xdut.s)=$&half fall=1 from=30n to=40n
meas tran s_fall_4 when v(xdut.s)=$&half fall=1 from=40n to=50n
* supply of the peak cell over a period with Q = 0 and one with Q = 1
meas tran supply_q0 avg i(vdut) from=10n to=20n
meas tran supply_q1 avg i(vdut) from=40n to=50n
.endc
.end
