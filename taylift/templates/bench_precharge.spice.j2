* Set the count, the hold latch and every pump node with .ic, through parameters whose defaults are the count's rails
* and the model's settled values at tt. The control section puts the stored settled state of the deck's corner in
* their place where one is stored.
{% for line in precharge %}
{{ line }}
{% endfor %}
