
* Take the stored settled state of the deck's corner, which a deck can tell only by its temperature and supply
let temperature = $temp
let supply = @vvdd[dc]
let stored = 0
{% for line in selection %}
{{ line }}
{% endfor %}
if stored eq 0
  echo progress: precharge from the model at tt
else
  reset
end
