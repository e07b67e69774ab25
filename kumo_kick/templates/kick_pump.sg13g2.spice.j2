{#- kick_pump on SG13G2, sizes in metres -#}
{%- extends "kick_pump.spice.j2" -%}
{%- block notes %}
* sizes in metres, one instance per finger of at most {{ kit.max_finger_um | int }} um (the PSP models hold no wider finger)
{% endblock -%}

{#- The NWell ring and buried layer of each isolbox are tied to its p-well, so only the junction
    to the substrate stays. -#}
{%- macro well(name, node, size, devices) -%}
{%- set side = geometry.well(size, devices) %}
X{{ name }}_well {{ node }} {{ node }} vss {{ kit.isolation }} w={{ kit.size(side.width_um) }} l={{ kit.size(side.length_um) }}
{%- endmacro -%}

{#- cap_cmim's PLUS pin is the top plate, on the pump node. -#}
{%- macro capacitor(name, node, clock) -%}
{%- set side = geometry.capacitor_side_um(pump.flying_pf) %}
X{{ name }} {{ node }} {{ clock }} {{ kit.mim_cap }} w={{ kit.size(side) }} l={{ kit.size(side) }}
{%- endmacro -%}
