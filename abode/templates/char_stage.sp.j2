* abode char stage: {{ title }}
.lib cornerMOSlv.lib mos_{{ corner.process }}{{ "_mismatch" if mismatch else "" }}
.lib cornerRES.lib res_{{ corner.res }}{{ "_mismatch" if mismatch else "" }}
.lib cornerCAP.lib cap_{{ corner.cap }}{{ "_mismatch" if mismatch else "" }}

* Series pairs leave their middle node floating, so every node gets a shunt to ground.
.option temp={{ temp }} rshunt=1e12
{% if mismatch %}
* The seed must be an option of the deck, because the mismatch is drawn while the netlist is read.
.option seed={{ seed }}
{% endif %}

* inverter 1
.subckt inverter1 a y vdd vss
xp y a vdd vdd sg13_lv_pmos w={{ inverter1.wp|um }} l={{ l|um }} ng={{ inverter1.fingers_p }}
xn y a vss vss sg13_lv_nmos w={{ inverter1.wn|um }} l={{ l|um }} ng={{ inverter1.fingers_n }}
.ends

* degenerated inverter 2
.subckt inverter2 a y vdd vss
xp y a sp vdd sg13_lv_pmos w={{ inverter2.wp|um }} l={{ inverter2.l|um }} ng={{ inverter2.fingers_p }}
xrp vdd sp vss rppd w={{ degeneration.w|um }} l={{ degeneration.lp|um }} b=0
xn y a sn vss sg13_lv_nmos w={{ inverter2.wn|um }} l={{ inverter2.l|um }} ng={{ inverter2.fingers_n }}
xrn sn vss vss rppd w={{ degeneration.w|um }} l={{ degeneration.ln|um }} b=0
.ends

* flop clock load: the flop's two clock inverters, of which co drives the first
.subckt flopclock co vdd vss
xp cb co vdd vdd sg13_lv_pmos w={{ flop.wp|um }} l={{ l|um }} ng=1
xn cb co vss vss sg13_lv_nmos w={{ flop.wn|um }} l={{ l|um }} ng=1
xpb ck cb vdd vdd sg13_lv_pmos w={{ flop.wp|um }} l={{ l|um }} ng=1
xnb ck cb vss vss sg13_lv_nmos w={{ flop.wn|um }} l={{ l|um }} ng=1
.ends

* delay cell
.subckt cell ci co q vdd vss
xi1 ci d vdd vss inverter1
{% for index in range(resistor.segments) %}
xr{{ index }} {{ "d" if index == 0 else "r%d" % index }} {{ "s" if loop.last else "r%d" % (index + 1) }} vss rppd w={{ resistor.w|um }} l={{ (resistor.l / resistor.segments)|um }} b=0
{% endfor %}
xsw b q vss vss sg13_lv_nmos w={{ switch.w|um }} l={{ switch.l|um }} ng={{ switch.fingers }}
{% for index in range(units) %}
{% if unit.series %}
xc{{ index }}t s m{{ index }} cap_cmim w={{ unit.w|um }} l={{ unit.l|um }}
xc{{ index }}b m{{ index }} b cap_cmim w={{ unit.w|um }} l={{ unit.l|um }}
{% else %}
xc{{ index }} s b cap_cmim w={{ unit.w|um }} l={{ unit.l|um }}
{% endif %}
{% endfor %}
xi2 s co vdd vss inverter2
xf co vdd vss flopclock
.ends

* supplies and state
vdd vdd 0 {{ vdd }}
vddd vddd 0 {{ vdd }}
vq q 0 {{ vdd if q else 0 }}

* clock and its buffer
vclock clk 0 pulse(0 {{ vdd }} 1n 50p 50p 4.95n 10n)
xbuffer1 clk clk_b vdd 0 inverter1
xbuffer2 clk_b c_in vdd 0 inverter1

* neighbours and cell under test
xprevious c_in c0 0 vdd 0 cell
xdut c0 c1 q vddd 0 cell
xnext c1 c2 0 vdd 0 cell
xload c2 c3 vdd 0 inverter1
xloadclock c2 vdd 0 flopclock

.control
set num_threads=1
save c0 c1 c2 v(xdut.s) i(vddd)
tran 20p 20n 0 5p

* second period after warm-up
meas tran rise trig v(c0) val={{ vdd / 2 }} td=10n rise=1 targ v(c2) val={{ vdd / 2 }} td=10n rise=1
meas tran fall trig v(c0) val={{ vdd / 2 }} td=10n fall=1 targ v(c2) val={{ vdd / 2 }} td=10n fall=1
meas tran base_rise trig v(c0) val={{ vdd / 2 }} td=10n rise=1 targ v(c1) val={{ vdd / 2 }} td=10n rise=1
meas tran base_fall trig v(c0) val={{ vdd / 2 }} td=10n fall=1 targ v(c1) val={{ vdd / 2 }} td=10n fall=1
meas tran slow_rise trig v(c0) val={{ vdd / 2 }} td=10n rise=1 targ v(xdut.s) val={{ vdd / 2 }} td=10n fall=1
meas tran slow_fall trig v(c0) val={{ vdd / 2 }} td=10n fall=1 targ v(xdut.s) val={{ vdd / 2 }} td=10n rise=1
meas tran current avg i(vddd) from=10n to=20n
{% if mismatch %}

* mismatch draw of the cell
print @n.xdut.xi2.xn.nsg13_lv_nmos[delvto] @n.xdut.xi2.xp.nsg13_lv_pmos[delvto] @n.xdut.xsw.nsg13_lv_nmos[delvto]
{% endif %}
.endc
.end
