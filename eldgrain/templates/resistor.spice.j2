* ------------------------------------------------------------------
* resistor.spice.j2: tapped res_xhigh_po string with dummies
* ------------------------------------------------------------------
* Rendered by eldgrain.build with one line per segment in string
* order and no m= factor. L is the model's length in um.
.subckt {{ cell }} {{ ports | join(" ") }}
{%- for index in range(1, nodes | length) %}
XR{{ index }} {{ nodes[index - 1] }} {{ nodes[index] }} {{ bulk }} {{ model }} L={{ length }}
{%- endfor %}
* dummies, every terminal on the body net
{%- for dummy in range(dummies) %}
XDUMMY{{ dummy }} {{ bulk }} {{ bulk }} {{ bulk }} {{ model }} L={{ length }}
{%- endfor %}
.ends {{ cell }}
