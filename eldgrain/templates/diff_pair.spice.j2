* ------------------------------------------------------------------
* diff_pair.spice.j2: common-centroid differential pair
* ------------------------------------------------------------------
* Rendered by eldgrain.netlist; one line per finger, no m= factor.
.subckt {{ cell }} GA GB DA DB S B
{%- for finger in range(fingers) %}
XA{{ finger }} DA GA S B {{ model }} W={{ width }} L={{ length }}
{%- endfor %}
{%- for finger in range(fingers) %}
XB{{ finger }} DB GB S B {{ model }} W={{ width }} L={{ length }}
{%- endfor %}
* dummies, off and shorted to the common source
{%- for dummy in range(dummies) %}
XDUMMY{{ dummy }} S B S B {{ model }} W={{ width }} L={{ length }}
{%- endfor %}
.ends {{ cell }}
