* ------------------------------------------------------------------
* cascode_pair.spice.j2: two cascodes on one gate, own sources
* ------------------------------------------------------------------
* Rendered by eldgrain.build; one line per finger, no m= factor.
.subckt {{ cell }} {{ ports | join(" ") }}
{%- for stack in ["A", "B"] %}
{%- for finger in range(fingers) %}
XC{{ stack }}{{ finger }} D{{ stack }} GC X{{ stack }} {{ bulk }} {{ model }} W={{ width }} L={{ length }}
{%- endfor %}
{%- endfor %}
* dummies at the row ends, off and shorted to the source beside them
{%- for net in dummy_nets %}
XDUMMY{{ loop.index0 }} {{ net }} {{ bulk }} {{ net }} {{ bulk }} {{ model }} W={{ width }} L={{ length }}
{%- endfor %}
.ends {{ cell }}
