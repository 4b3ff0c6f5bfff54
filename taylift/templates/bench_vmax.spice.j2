{% for pair in pairs %}
let pair_v = vecmax(abs({{ pair.difference }}))
if pair_v > vmax_v
  let vmax_v = pair_v
  set vmax_at = "{{ pair.label }}{{ suffix }}"
end
{% endfor %}
