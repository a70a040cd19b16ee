* ------------------------------------------------------------------
* ota.spice.j2: self-biased complementary folded-cascode OTA
* ------------------------------------------------------------------
* Rendered by eldgrain.build from build/size/CELL.json, the cell
* named for its design point; one line per finger or segment, no m=.
.subckt {{ cell }} {{ ports | join(" ") }}
{%- for device in devices %}
X{{ device.name }} {{ device.nets | join(" ") }} {{ device.model }} W={{ device.width }} L={{ device.length }}
{%- endfor %}
* RB from node 6 to node 10, body on VSS
{%- for index in range(1, nodes | length) %}
XRB_{{ index }} {{ nodes[index - 1] }} {{ nodes[index] }} VSS {{ string.model }} L={{ string.length }}
{%- endfor %}
* dummies, off, at row ends and between the cascodes' sources
{%- for device in dummies %}
X{{ device.name }} {{ device.nets | join(" ") }} {{ device.model }} W={{ device.width }} L={{ device.length }}
{%- endfor %}
{%- for index in range(string_dummies) %}
XRB_DUMMY_{{ index }} VSS VSS VSS {{ string.model }} L={{ string.length }}
{%- endfor %}
.ends {{ cell }}
