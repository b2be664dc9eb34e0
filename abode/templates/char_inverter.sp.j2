* abode char inverter: {{ title }}
.lib cornerMOSlv.lib mos_{{ corner.process }}
.lib cornerRES.lib res_{{ corner.res }}
.lib cornerCAP.lib cap_{{ corner.cap }}
.option temp={{ temp }}

* inverter
.subckt inverter a y vdd vss wn=1u wp=2u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=wp l=l ng=ng
xn y a vss vss sg13_lv_nmos w=wn l=l ng=ng
.ends

* supply
vdd vdd 0 {{ vdd }}

* clock, buffer and driver
vclock clk 0 pulse(0 {{ vdd }} 1n 50p 50p 4.95n 10n)
xbuffer clk clk_b vdd 0 inverter wn={{ buffer.wn|um }} wp={{ buffer.wp|um }} l={{ l|um }}
xdriver clk_b a vdd 0 inverter wn={{ driver.wn|um }} wp={{ driver.wp|um }} l={{ l|um }} ng={{ driver.fingers }}

* inverter under test, load
xdut a y vdd 0 inverter wn={{ point.wn|um }} wp={{ point.wp|um }} l={{ point.l|um }} ng={{ driver.fingers }}
cload y 0 {{ point.load }}f

.control
set num_threads=1
save a y
tran 10p 20n 0 2p

* second period after warm-up
meas tran rise trig v(a) val={{ vdd / 2 }} td=10n fall=1 targ v(y) val={{ vdd / 2 }} td=10n rise=1
meas tran fall trig v(a) val={{ vdd / 2 }} td=10n rise=1 targ v(y) val={{ vdd / 2 }} td=10n fall=1
.endc
.end
