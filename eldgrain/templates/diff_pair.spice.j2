* ------------------------------------------------------------------
* diff_pair.spice.j2: common-centroid differential pair
* ------------------------------------------------------------------
* Rendered by eldgrain.build; one line per finger, no m= factor.
.subckt {{ cell }} {{ ports | join(" ") }}
{%- for finger in range(fingers) %}
XA{{ finger }} DA GA S {{ bulk }} {{ model }} W={{ width }} L={{ length }}
{%- endfor %}
{%- for finger in range(fingers) %}
XB{{ finger }} DB GB S {{ bulk }} {{ model }} W={{ width }} L={{ length }}
{%- endfor %}
* dummies, off and shorted to the common source
{%- for dummy in range(dummies) %}
XDUMMY{{ dummy }} S {{ bulk }} S {{ bulk }} {{ model }} W={{ width }} L={{ length }}
{%- endfor %}
.ends {{ cell }}
