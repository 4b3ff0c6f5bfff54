* Save the source currents that the figures read and every node at a MOS or MIM terminal, which the overstress check
* (taylift stress) reads from the raw files that the deck writes
.save{% for source in sources %} i({{ source }}){% endfor %}

{% for node in saved %}
.save v({{ node }})
{% endfor %}
