* ------------------------------------------------------------------
* pnp.spice.j2: common-centroid 3x3 array of vertical PNPs
* ------------------------------------------------------------------
* Rendered by eldgrain.build, one line per device and no m= factor.
* The kit's subcircuit takes collector, base, emitter.
.subckt {{ cell }} {{ ports | join(" ") }}
{%- for device in devices %}
X{{ device.name }} C B {{ device.emitter }} {{ model }}
{%- endfor %}
.ends {{ cell }}
