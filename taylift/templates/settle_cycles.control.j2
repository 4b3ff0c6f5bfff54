.control
{% include "settle_loop.control.j2" %}
* Write the waveforms and the count
set wr_singlescale
set wr_vecnames
wrdata {{ waveform }} {{ vectors | join(" ") }}
echo cycles_run $&cycles
.endc
