* ------------------------------------------------------------------
* cascode.spice.j2: matched cascode stacks A and B
* ------------------------------------------------------------------
* Rendered by eldgrain.build; one line per finger, no m= factor.
.subckt {{ cell }} {{ ports | join(" ") }}
{%- for stack in ["A", "B"] %}
{%- for finger in range(fingers) %}
XM{{ stack }}{{ finger }} X{{ stack }} G S {{ bulk }} {{ model }} W={{ width }} L={{ length }}
XC{{ stack }}{{ finger }} D{{ stack }} GC X{{ stack }} {{ bulk }} {{ model }} W={{ width }} L={{ cascode_length }}
{%- endfor %}
{%- endfor %}
* dummies, off and shorted to the common source
{%- for dummy in range(dummies) %}
XDUMMY{{ dummy }} S {{ bulk }} S {{ bulk }} {{ model }} W={{ width }} L={{ length }}
{%- endfor %}
.ends {{ cell }}
