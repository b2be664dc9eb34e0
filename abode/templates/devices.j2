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
{# A net's name written on its wire, left of and above x, y #}
{% macro name_wire(name, x, y, net) %}
C {lab_wire.sym} {{ x }} {{ y }} 0 0 {name={{ name }} sig_type=std_logic lab={{ net }}}
{% endmacro %}
{% macro pin(kind, name, x, y, net, left=false) %}
C {{ '{' ~ kind ~ '.sym}' }} {{ x }} {{ y }} 0 {{ 1 if left else 0 }} {name={{ name }} lab={{ net }}}
{% endmacro %}
{% macro wire(x0, y0, x1, y1, net) %}
N {{ x0 }} {{ y0 }} {{ x1 }} {{ y1 }} {lab={{ net }}}
{% endmacro %}
{% macro heading(text, x, y) %}
T {{ '{' ~ text ~ '}' }} {{ x }} {{ y }} 0 0 0.3 0.3 {}
{% endmacro %}
{# The page border. xschem fits an exported page to its lines, wires and
   symbols but not to its texts, so every text must lie inside it. #}
{% macro frame(x0, y0, x1, y1) %}
L 2 {{ x0 }} {{ y0 }} {{ x1 }} {{ y0 }} {}
L 2 {{ x1 }} {{ y0 }} {{ x1 }} {{ y1 }} {}
L 2 {{ x1 }} {{ y1 }} {{ x0 }} {{ y1 }} {}
L 2 {{ x0 }} {{ y1 }} {{ x0 }} {{ y0 }} {}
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
{# A body tie from the pin at x + 20, y along x + 30 to the supply at y1 #}
{% macro body(x, y, y1, net) %}
{{ wire(x + 20, y, x + 30, y, net) -}}
{{ wire(x + 30, y, x + 30, y1, net) -}}
{% endmacro %}
{# An inverter drawn whole: input on the left, output on the right, sources
   on sp and sn up to y = -170 and 170, bodies tied to the supplies at -tie and tie #}
{% macro inverter(stage, x, input, output, sizes, l, sp="vdd", sn="vss", tie=170) %}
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
{{ body(x, -100, -tie, "vdd") -}}
{{ body(x, 100, tie, "vss") -}}
{% endmacro %}
{# A bare device; p for sg13_lv_pmos, n for sg13_lv_nmos #}
{% macro mos(kind, name, x, y, w, l) %}
{{ device("sg13_lv_" ~ kind ~ "mos", name, x, y, w, 1, l) -}}
{% endmacro %}
{# A gate input: a wire from the bus (its x and its net), else a labelled stub #}
{% macro gate(name, x, y, net, bus) %}
{% if bus and net == bus[1] %}
{{ wire(bus[0], y, x - 20, y, net) -}}
{% else %}
{{ wire(x - 20, y, x - 40, y, net) -}}
{{ label("l_" ~ name, x - 40, y, net) -}}
{% endif %}
{% endmacro %}
{# A series pull-up from vdd down to the output at yc, names and gates from
   the top, bus a vertical wire's x and net. nets holds the nodes between the devices, top first. With rail,
   the caller draws the vdd rail through the top ends. #}
{% macro pull_up(names, gates, nets, output, x, w, l, bus=none, yc=0, rail=false) %}
{% set top = yc - 60 - 100 * (names|length - 1) %}
{% for name in names %}
{% set y = top + 100 * loop.index0 %}
{{ mos("p", name, x, y, w, l) -}}
{{ gate(name, x, y, gates[loop.index0], bus) -}}
{{ wire(x + 20, y, x + 30, y, "vdd") -}}
{{ wire(x + 30, y, x + 30, y - (50 if loop.first else 100), "vdd") -}}
{% if not loop.last %}
{{ wire(x + 20, y + 30, x + 20, y + 70, nets[loop.index0]) -}}
{{ name_wire("l_" ~ name ~ "_d", x + 20, y + 50, nets[loop.index0]) -}}
{% endif %}
{% endfor %}
{{ wire(x + 20, top - 30, x + 20, top - 50, "vdd") -}}
{% if not rail %}
{{ wire(x + 20, top - 50, x + 50, top - 50, "vdd") -}}
{{ label("l_" ~ names[0] ~ "_s", x + 50, top - 50, "vdd", true) -}}
{% endif %}
{{ wire(x + 20, yc - 30, x + 20, yc, output) -}}
{% endmacro %}
{# A series pull-down from the output at yc down to vss, names and gates from the top #}
{% macro pull_down(names, gates, nets, output, x, w, l, bus=none, yc=0, rail=false) %}
{% set bottom = yc + 60 + 100 * (names|length - 1) %}
{% for name in names %}
{% set y = yc + 60 + 100 * loop.index0 %}
{{ mos("n", name, x, y, w, l) -}}
{{ gate(name, x, y, gates[loop.index0], bus) -}}
{{ wire(x + 20, y, x + 30, y, "vss") -}}
{{ wire(x + 30, y, x + 30, y + (50 if loop.last else 100), "vss") -}}
{% if not loop.last %}
{{ wire(x + 20, y + 30, x + 20, y + 70, nets[loop.index0]) -}}
{{ name_wire("l_" ~ name ~ "_s", x + 20, y + 50, nets[loop.index0]) -}}
{% endif %}
{% endfor %}
{{ wire(x + 20, bottom + 30, x + 20, bottom + 50, "vss") -}}
{% if not rail %}
{{ wire(x + 20, bottom + 50, x + 50, bottom + 50, "vss") -}}
{{ label("l_" ~ names[-1] ~ "_s", x + 50, bottom + 50, "vss", true) -}}
{% endif %}
{{ wire(x + 20, yc + 30, x + 20, yc, output) -}}
{% endmacro %}
{# A transmission gate around y = 0. a enters between the drains from the
   left, and b leaves the loop that joins the sources on the right. #}
{% macro pass_gate(p, n, x, a, b, gate_p, gate_n, wp, wn, l) %}
{{ mos("p", p, x, -60, wp, l) -}}
{{ mos("n", n, x, 60, wn, l) -}}
{{ gate(p, x, -60, gate_p, none) -}}
{{ gate(n, x, 60, gate_n, none) -}}
{{ wire(x + 20, -30, x + 20, 0, a) -}}
{{ wire(x + 20, 0, x + 20, 30, a) -}}
{{ wire(x + 20, -90, x + 20, -150, b) -}}
{{ wire(x + 20, -150, x + 130, -150, b) -}}
{{ wire(x + 130, -150, x + 130, 0, b) -}}
{{ wire(x + 130, 0, x + 130, 150, b) -}}
{{ wire(x + 130, 150, x + 20, 150, b) -}}
{{ wire(x + 20, 150, x + 20, 90, b) -}}
{{ body(x, -60, -120, "vdd") -}}
{{ wire(x + 30, -120, x + 50, -120, "vdd") -}}
{{ label("l_" ~ p ~ "_b", x + 50, -120, "vdd", true) -}}
{{ body(x, 60, 120, "vss") -}}
{{ wire(x + 30, 120, x + 50, 120, "vss") -}}
{{ label("l_" ~ n ~ "_b", x + 50, 120, "vss", true) -}}
{% endmacro %}
