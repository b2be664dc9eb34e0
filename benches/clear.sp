clear bench: dca_cell_u16 released from its clear while co is high and while co is low

* supply
vsupply vdd 0 {vdd}

* clock and its buffer
vclock clk 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
xbuffer_n1 clk_b clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xbuffer_p1 clk_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xbuffer_n2 c_in clk_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xbuffer_p2 c_in clk_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* clears and shift input
* Chain a is released in the middle of the third high phase of its cell output, chain b in the middle of
* the following low phase. The shift input rises while both outputs are high in period 3, so that each
* flop must load 1 on the rising edge of period 4 and the bench cannot pass a flop that never loads.
vclear_a clr_a 0 pwl(0 {vdd} 24.3n {vdd} 24.35n 0)
vclear_b clr_b 0 pwl(0 {vdd} 29.3n {vdd} 29.35n 0)
vshift d 0 pwl(0 0 34.3n 0 34.35n {vdd})

* chain a
xdrv_a c_in c0_a 0 q0_a clr_a vdd 0 dca_cell_u16
xdut_a c0_a c1_a d q1_a clr_a vdd 0 dca_cell_u16
xload_a c1_a c2_a 0 q2_a clr_a vdd 0 dca_cell_u16

* chain b
xdrv_b c_in c0_b 0 q0_b clr_b vdd 0 dca_cell_u16
xdut_b c0_b c1_b d q1_b clr_b vdd 0 dca_cell_u16
xload_b c1_b c2_b 0 q2_b clr_b vdd 0 dca_cell_u16

.control
set num_threads=1
save c1_a c1_b q1_a q1_b clr_a clr_b vdd
tran 50p 50n 0 20p

let half = v(vdd)[0] / 2
meas tran supply find v(vdd) at=1n
foreach chain a b
  meas tran release_{$chain} when v(clr_{$chain})=$&half fall=1
  foreach period 2 3 4
    let start = $period * 10n
    let stop = start + 10n
    meas tran rise_{$chain}_$period when v(c1_{$chain})=$&half rise=1 from=$&start to=$&stop
    meas tran fall_{$chain}_$period when v(c1_{$chain})=$&half fall=1 from=$&start to=$&stop
  end
  meas tran qmax_{$chain} max v(q1_{$chain}) from=20n to=40n
  meas tran load_{$chain} when v(q1_{$chain})=$&half rise=1 from=40n to=50n
end
.endc
.end
