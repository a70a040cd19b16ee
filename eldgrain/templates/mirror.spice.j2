* ------------------------------------------------------------------
* mirror.spice.j2: ratioed current mirror from unit fingers
* ------------------------------------------------------------------
* Rendered by eldgrain.build; one line per finger, no m= factor.
.subckt {{ cell }} {{ ports | join(" ") }}
{%- for device in devices %}
{%- for finger in range(device.fingers) %}
X{{ device.name }}_{{ finger }} {{ device.drain }} {{ device.gate }} S {{ bulk }} {{ model }} W={{ width }} L={{ length }}
{%- endfor %}
{%- endfor %}
* dummies, off and shorted to the common source
{%- for dummy in range(dummies) %}
XDUMMY{{ dummy }} S {{ bulk }} S {{ bulk }} {{ model }} W={{ width }} L={{ length }}
{%- endfor %}
.ends {{ cell }}
