{% macro device(symbol, name, x, y, w, ng, l) %}
C {sg13g2_pr/{{ symbol }}.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
l={{ l|um }}
w={{ w|um }}
ng={{ ng }}
m=1
model={{ symbol }}
spiceprefix=X
}
{% endmacro %}
{% macro label(name, x, y, net, right=false) %}
C {lab_pin.sym} {{ x }} {{ y }} 0 {{ 1 if right else 0 }} {name={{ name }} sig_type=std_logic lab={{ net }}}
{% endmacro %}
{% macro wire(x0, y0, x1, y1, net) %}
N {{ x0 }} {{ y0 }} {{ x1 }} {{ y1 }} {lab={{ net }}}
{% endmacro %}
{% macro heading(text, x, y) %}
T {{ '{' ~ text ~ '}' }} {{ x }} {{ y }} 0 0 0.3 0.3 {}
{% endmacro %}
{% macro resistor(name, x, y, w, l) %}
C {sg13g2_pr/rppd.sym} {{ x }} {{ y }} 0 0 {name={{ name }}
w={{ w|um }}
l={{ l|um }}
model=rppd
body=vss
spiceprefix=X
b=0
m=1
value={{ (w, l)|kilohm }}
}
{% endmacro %}
{# An inverter drawn whole: input on the left, output on the right, sources on sp and sn #}
{% macro inverter(stage, x, input, output, sizes, l, sp="vdd", sn="vss") %}
{{ device("sg13_lv_pmos", "MP" ~ stage, x, -100, sizes.wp, sizes.fingers_p, l) -}}
{{ device("sg13_lv_nmos", "MN" ~ stage, x, 100, sizes.wn, sizes.fingers_n, l) -}}
{{ wire(x - 20, -100, x - 40, -100, input) -}}
{{ wire(x - 40, -100, x - 40, 100, input) -}}
{{ wire(x - 40, 100, x - 20, 100, input) -}}
{{ wire(x - 100, 0, x - 40, 0, input) -}}
{{ wire(x + 20, -70, x + 20, 70, output) -}}
{{ wire(x + 20, 0, x + 140, 0, output) -}}
{{ wire(x + 20, -130, x + 20, -170, sp) -}}
{{ wire(x + 20, 130, x + 20, 170, sn) -}}
{{ wire(x + 20, -100, x + 110, -100, "vdd") -}}
{{ wire(x + 20, 100, x + 110, 100, "vss") -}}
{{ label("l_inverter" ~ stage ~ "_nwell", x + 110, -100, "vdd", true) -}}
{{ label("l_inverter" ~ stage ~ "_pwell", x + 110, 100, "vss", true) -}}
{% endmacro %}
{# A bare device; p for sg13_lv_pmos, n for sg13_lv_nmos #}
{% macro mos(kind, name, x, y, w, l) %}
{{ device("sg13_lv_" ~ kind ~ "mos", name, x, y, w, 1, l) -}}
{% endmacro %}
{# A drawn inverter at x around yc, input stub to the left and output stub to the right #}
{% macro drawn_inverter(p, n, x, yc, input, output, wp, wn, l, reach=140) %}
{{ mos("p", p, x, yc - 60, wp, l) -}}
{{ mos("n", n, x, yc + 60, wn, l) -}}
{{ wire(x - 20, yc - 60, x - 40, yc - 60, input) -}}
{{ wire(x - 40, yc - 60, x - 40, yc + 60, input) -}}
{{ wire(x - 40, yc + 60, x - 20, yc + 60, input) -}}
{{ wire(x - 100, yc, x - 40, yc, input) -}}
{{ wire(x + 20, yc - 30, x + 20, yc + 30, output) -}}
{{ wire(x + 20, yc, x + reach, yc, output) -}}
{{ wire(x + 20, yc - 90, x + 20, yc - 110, "vdd") -}}
{{ wire(x + 20, yc + 90, x + 20, yc + 110, "vss") -}}
{{ wire(x + 20, yc - 60, x + 120, yc - 60, "vdd") -}}
{{ wire(x + 20, yc + 60, x + 120, yc + 60, "vss") -}}
{{ label("l_" ~ p ~ "_s", x + 20, yc - 110, "vdd", true) -}}
{{ label("l_" ~ n ~ "_s", x + 20, yc + 110, "vss", true) -}}
{{ label("l_" ~ p ~ "_x", x + 120, yc - 60, "vdd", true) -}}
{{ label("l_" ~ n ~ "_x", x + 120, yc + 60, "vss", true) -}}
{% endmacro %}
{# A series stack from nets[0] at the top to nets[-1] at the bottom, one gate net per device #}
{% macro stack(kind, names, gates, nets, x, y, w, l) %}
{% set body = "vdd" if kind == "p" else "vss" %}
{% for name in names %}
{% set yd = y + loop.index0 * 120 %}
{{ mos(kind, name, x, yd, w, l) -}}
{{ wire(x - 20, yd, x - 60, yd, gates[loop.index0]) -}}
{{ label("l_" ~ name ~ "_g", x - 60, yd, gates[loop.index0]) -}}
{{ wire(x + 20, yd, x + 120, yd, body) -}}
{% if not loop.last %}
{{ wire(x + 20, yd + 30, x + 20, yd + 90, nets[loop.index]) -}}
{{ label("l_" ~ name ~ "_n", x + 20, yd + 60, nets[loop.index]) -}}
{% endif %}
{% endfor %}
{% set last = y + (names|length - 1) * 120 %}
{% if names|length > 1 %}
{{ wire(x + 120, y, x + 120, last, body) -}}
{% endif %}
{{ label("l_" ~ names[0] ~ "_x", x + 120, y, body, true) -}}
{{ wire(x + 20, y - 30, x + 20, y - 50, nets[0]) -}}
{{ wire(x + 20, last + 30, x + 20, last + 50, nets[-1]) -}}
{{ label("l_" ~ names[0] ~ "_t", x + 20, y - 50, nets[0], true) -}}
{{ label("l_" ~ names[-1] ~ "_b", x + 20, last + 50, nets[-1], true) -}}
{% endmacro %}
{# A transmission gate between a (between the devices) and b (the loop on the right) #}
{% macro pass_gate(p, n, x, yc, a, b, gate_p, gate_n, wp, wn, l) %}
{{ mos("p", p, x, yc - 60, wp, l) -}}
{{ mos("n", n, x, yc + 60, wn, l) -}}
{{ wire(x - 20, yc - 60, x - 60, yc - 60, gate_p) -}}
{{ wire(x - 20, yc + 60, x - 60, yc + 60, gate_n) -}}
{{ label("l_" ~ p ~ "_g", x - 60, yc - 60, gate_p) -}}
{{ label("l_" ~ n ~ "_g", x - 60, yc + 60, gate_n) -}}
{{ wire(x + 20, yc - 30, x + 20, yc + 30, a) -}}
{{ wire(x - 100, yc, x + 20, yc, a) -}}
{{ label("l_" ~ p ~ "_a", x - 100, yc, a) -}}
{{ wire(x + 20, yc - 90, x + 20, yc - 110, b) -}}
{{ wire(x + 20, yc - 110, x + 200, yc - 110, b) -}}
{{ wire(x + 200, yc - 110, x + 200, yc + 110, b) -}}
{{ wire(x + 20, yc + 110, x + 200, yc + 110, b) -}}
{{ wire(x + 20, yc + 90, x + 20, yc + 110, b) -}}
{{ wire(x + 200, yc, x + 240, yc, b) -}}
{{ label("l_" ~ p ~ "_b", x + 240, yc, b, true) -}}
{{ wire(x + 20, yc - 60, x + 120, yc - 60, "vdd") -}}
{{ wire(x + 20, yc + 60, x + 120, yc + 60, "vss") -}}
{{ label("l_" ~ p ~ "_x", x + 120, yc - 60, "vdd", true) -}}
{{ label("l_" ~ n ~ "_x", x + 120, yc + 60, "vss", true) -}}
{% endmacro %}
