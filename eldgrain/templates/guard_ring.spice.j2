* ------------------------------------------------------------------
* guard_ring.spice.j2: a primitive inside its guard ring
* ------------------------------------------------------------------
* Rendered by eldgrain.build. The ring is drawn tap and metal on
* {{ net }}, with no device of its own.
.subckt {{ cell }} {{ ports | join(" ") }}
{{ body }}
.ends {{ cell }}
