* Check that the latch and decoder nodes held their rails for N={{ count.stages }}
let count_errors = 0
let rail = vecmin(v(vdd))
{% for node, level in count.levels() %}
let stray = vecmax(abs(v({{ node }}) - {{ level }} * v(vdd)))
if stray > {{ rail_share }} * rail
  let count_errors = count_errors + 1
  echo count check: {{ node }} strays by $&stray V from {{ "VDD" if level else "0 V" }}{{ suffix }}: the pump is not at N={{ count.stages }}
end
{% endfor %}
