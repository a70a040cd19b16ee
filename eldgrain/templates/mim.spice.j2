* ------------------------------------------------------------------
* mim.spice.j2: unit-cell MiM capacitor array
* ------------------------------------------------------------------
* One line per unit, top plate first, no m= factor.
.subckt {{ cell }} {{ ports | join(" ") }}
{%- for capacitor in capacitors %}
{%- for unit in range(capacitor.units) %}
X{{ capacitor.name }}_{{ unit }} {{ capacitor.name }} B {{ model }} W={{ width }} L={{ length }}
{%- endfor %}
{%- endfor %}
* dummies, top plate on the bottom plate
{%- for dummy in range(dummies) %}
XDUMMY{{ dummy }} B B {{ model }} W={{ width }} L={{ length }}
{%- endfor %}
.ends {{ cell }}
