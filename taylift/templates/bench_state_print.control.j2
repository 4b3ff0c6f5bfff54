* Print the state at the last time point for taylift states. The run stopped a whole number of periods and the state
* delay after a clock fall, so clk is low as at the start of a deck.
  let last = length(time) - 1
  let state_time = time[last]
  echo state: count {{ count.stages }}
  echo state: time $&state_time
{% for node in state_nodes %}
  let state_value = v({{ node }})[last]
  echo state: {{ node }} $&state_value
{% endfor %}
