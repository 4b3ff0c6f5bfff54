characterise_devices {{ kit }} {{ corner }} at {{ temp | number }} C
{% for line in corner_lines %}
{{ line }}
{% endfor %}

* Lower gmin from the default 1e-12 S, which alone puts about 1 pA across each junction
.options gmin={{ gmin | number }}

* Bias in magnitudes: the PMOS gate and drain copy the NMOS ones, measured down from the PMOS source
vgs gate 0 dc 0 ac 0
vds drain 0 dc 0 ac 0
vsp sp 0 dc {{ vdd | spice }}
egp sp gp gate 0 1
edp sp dp drain 0 1

* NMOS, body at source
{% for length in lengths %}
vmgn{{ loop.index0 }} gate gn{{ loop.index0 }} 0
vmdn{{ loop.index0 }} drain dn{{ loop.index0 }} 0
xn{{ loop.index0 }} dn{{ loop.index0 }} gn{{ loop.index0 }} 0 0 {{ nmos }} w={{ width | number }}{{ suffix }} l={{ length | number }}{{ suffix }}{{ junctions }}
{% endfor %}

* PMOS, body at source
{% for length in lengths %}
vmgp{{ loop.index0 }} gp gp{{ loop.index0 }} 0
vmdp{{ loop.index0 }} dp dp{{ loop.index0 }} 0
xp{{ loop.index0 }} dp{{ loop.index0 }} gp{{ loop.index0 }} sp sp {{ pmos }} w={{ width | number }}{{ suffix }} l={{ length | number }}{{ suffix }}{{ junctions }}
{% endfor %}
{% if full %}

* MIM units, one plate driven and the other grounded
{% for side in mim_sides %}
vmim{{ loop.index0 }} top{{ loop.index0 }} 0 dc 0 ac 1
xc{{ loop.index0 }} top{{ loop.index0 }} 0 {{ mim }} w={{ side | number }}{{ suffix }} l={{ side | number }}{{ suffix }}
{% endfor %}
{% endif %}

{% macro leakage(name, meter) %}
op
echo analysis {{ name }} $curplot
{% for kind in ("n", "p") %}
{% for length in lengths %}
let value = abs(i({{ meter }}{{ kind }}{{ loop.index0 }}))
echo figure {{ kind }}mos {{ loop.index0 }} {{ name }} $&value
{% endfor %}
{% endfor %}

* Repeat with a still lower gmin, which must leave the leakage where it is
option gmin={{ check_gmin | number }}
op
echo analysis {{ name }}_check $curplot
{% for kind in ("n", "p") %}
{% for length in lengths %}
let value = abs(i({{ meter }}{{ kind }}{{ loop.index0 }}))
echo figure {{ kind }}mos {{ loop.index0 }} {{ name }}_check $&value
{% endfor %}
{% endfor %}
option gmin={{ gmin | number }}
{%- endmacro %}

.control
version -s
let omega = 2 * pi * {{ frequency | number }}
{% if full %}

* On current, |Vgs| = |Vds| = VDD
alter vgs dc = {{ vdd | number }}
alter vds dc = {{ vdd | number }}
op
echo analysis ion $curplot
{% for kind in ("n", "p") %}
{% for length in lengths %}
let value = abs(i(vmd{{ kind }}{{ loop.index0 }}))
echo figure {{ kind }}mos {{ loop.index0 }} ion $&value
{% endfor %}
{% endfor %}

* On resistance, |Vgs| = VDD, |Vds| = {{ ron_vds | number }} V
alter vds dc = {{ ron_vds | number }}
op
echo analysis ron $curplot
{% for kind in ("n", "p") %}
{% for length in lengths %}
let value = abs(i(vmd{{ kind }}{{ loop.index0 }}))
echo figure {{ kind }}mos {{ loop.index0 }} ron $&value
{% endfor %}
{% endfor %}
{% endif %}

* Gate current of an on device, |Vgs| = VDD, Vds = 0
alter vgs dc = {{ vdd | number }}
alter vds dc = 0
{{ leakage("igate", "vmg") }}
{% if full %}

* Gate capacitance of an on device, and the MIM units; the PMOS gate moves against the drive
alter @vgs[acmag] = 1
ac lin 1 {{ frequency | number }} {{ frequency | number }}
echo analysis cgate $curplot
{% for kind in ("n", "p") %}
{% for length in lengths %}
let value = imag(i(vmg{{ kind }}{{ loop.index0 }})) / omega
echo figure {{ kind }}mos {{ loop.index0 }} cgate $&value
{% endfor %}
{% endfor %}
{% for side in mim_sides %}
let value = -imag(i(vmim{{ loop.index0 }})) / omega
echo figure mim {{ loop.index0 }} c $&value
{% endfor %}
alter @vgs[acmag] = 0
{% endif %}

* Off current, Vgs = 0, |Vds| = VDD
alter vgs dc = 0
alter vds dc = {{ vdd | number }}
{{ leakage("ioff", "vmd") }}
{% if full %}

* Drain capacitance of an off device, |Vdb| = VDD / 2
alter vds dc = {{ (vdd / 2) | number }}
alter @vds[acmag] = 1
ac lin 1 {{ frequency | number }} {{ frequency | number }}
echo analysis cdrain $curplot
{% for kind in ("n", "p") %}
{% for length in lengths %}
let value = imag(i(vmd{{ kind }}{{ loop.index0 }})) / omega
echo figure {{ kind }}mos {{ loop.index0 }} cdrain $&value
{% endfor %}
{% endfor %}
alter @vds[acmag] = 0

* Threshold by constant current, |Vds| = {{ ron_vds | number }} V
alter vds dc = {{ ron_vds | number }}
dc vgs 0 {{ vdd | number }} {{ vth_step | number }}
echo analysis vth $curplot
{% for kind in ("n", "p") %}
{% for length in lengths %}
let current = abs(i(vmd{{ kind }}{{ loop.index0 }}))
meas dc vth_{{ kind }}{{ loop.index0 }} when current={{ vth_currents[loop.index0] | number }} cross=1
echo figure {{ kind }}mos {{ loop.index0 }} vth $&vth_{{ kind }}{{ loop.index0 }}
{% endfor %}
{% endfor %}
{% endif %}
echo analysis done $curplot
.endc
.end
