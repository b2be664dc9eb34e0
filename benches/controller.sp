controller run: the array dca from the clear through one modulation period

* supply and output load
vsupply vdd 0 {vdd}
cload clk_out 0 20f

* clock and enable
* en rises in a low phase of clk_in after almost five periods, so that the first edges leave the chain while the
* array is still cleared, and then stays high for more than 2N + 1 = 65 periods.
vclock clk_in 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
venable en 0 pwl(0 0 48n 0 48.05n {vdd})

xdut clk_in en clk_out vdd 0 dca

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk_in clk_out vdd i(vsupply) v(xdut.ctrl_out) v(xdut.c_1) v(xdut.c_2) v(xdut.c_3) v(xdut.c_4) v(xdut.c_5) v(xdut.c_6) v(xdut.c_7) v(xdut.c_8) v(xdut.c_9) v(xdut.c_10) v(xdut.c_11) v(xdut.c_12) v(xdut.c_13) v(xdut.c_14) v(xdut.c_15) v(xdut.c_16) v(xdut.c_17) v(xdut.c_18) v(xdut.c_19) v(xdut.c_20) v(xdut.c_21) v(xdut.c_22) v(xdut.c_23) v(xdut.c_24) v(xdut.c_25) v(xdut.c_26) v(xdut.c_27) v(xdut.c_28) v(xdut.c_29) v(xdut.c_30) v(xdut.c_31) v(xdut.c_32) v(xdut.q_1) v(xdut.q_2) v(xdut.q_3) v(xdut.q_4) v(xdut.q_5) v(xdut.q_6) v(xdut.q_7) v(xdut.q_8) v(xdut.q_9) v(xdut.q_10) v(xdut.q_11) v(xdut.q_12) v(xdut.q_13) v(xdut.q_14) v(xdut.q_15) v(xdut.q_16) v(xdut.q_17) v(xdut.q_18) v(xdut.q_19) v(xdut.q_20) v(xdut.q_21) v(xdut.q_22) v(xdut.q_23) v(xdut.q_24) v(xdut.q_25) v(xdut.q_26) v(xdut.q_27) v(xdut.q_28) v(xdut.q_29) v(xdut.q_30) v(xdut.q_31) v(xdut.q_32)
tran 50p 730n 0 20p
let half = v(vdd)[0] / 2

* chain delay of edge 2, which passes while every bit is clear, and the longest of edges 3 to 68
meas tran in_2 when v(clk_in)=$&half rise=2
meas tran out_2 when v(clk_out)=$&half rise=2
let chain_clear = out_2 - in_2
let chain_set = chain_clear
foreach edge 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68
  meas tran in_$edge when v(clk_in)=$&half rise=$edge
  meas tran out_$edge when v(clk_out)=$&half rise=$edge
  if out_$edge - in_$edge > chain_set
    let chain_set = out_$edge - in_$edge
  end
end
let chain_clear_ns = chain_clear * 1e9
let chain_set_ns = chain_set * 1e9

* supply over one modulation period from en rising
meas tran supply avg i(vsupply) from=48n to=688n
let current_ua = -supply * 1e6
print chain_clear_ns chain_set_ns current_ua
wrdata controller.txt v(xdut.ctrl_out) v(xdut.c_1) v(xdut.c_2) v(xdut.c_3) v(xdut.c_4) v(xdut.c_5) v(xdut.c_6) v(xdut.c_7) v(xdut.c_8) v(xdut.c_9) v(xdut.c_10) v(xdut.c_11) v(xdut.c_12) v(xdut.c_13) v(xdut.c_14) v(xdut.c_15) v(xdut.c_16) v(xdut.c_17) v(xdut.c_18) v(xdut.c_19) v(xdut.c_20) v(xdut.c_21) v(xdut.c_22) v(xdut.c_23) v(xdut.c_24) v(xdut.c_25) v(xdut.c_26) v(xdut.c_27) v(xdut.c_28) v(xdut.c_29) v(xdut.c_30) v(xdut.c_31) v(xdut.c_32) v(xdut.q_1) v(xdut.q_2) v(xdut.q_3) v(xdut.q_4) v(xdut.q_5) v(xdut.q_6) v(xdut.q_7) v(xdut.q_8) v(xdut.q_9) v(xdut.q_10) v(xdut.q_11) v(xdut.q_12) v(xdut.q_13) v(xdut.q_14) v(xdut.q_15) v(xdut.q_16) v(xdut.q_17) v(xdut.q_18) v(xdut.q_19) v(xdut.q_20) v(xdut.q_21) v(xdut.q_22) v(xdut.q_23) v(xdut.q_24) v(xdut.q_25) v(xdut.q_26) v(xdut.q_27) v(xdut.q_28) v(xdut.q_29) v(xdut.q_30) v(xdut.q_31) v(xdut.q_32)
.endc
.end
