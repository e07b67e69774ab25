{#- kick_pump on SKY130, sizes in microns -#}
{%- extends "kick_pump.spice.j2" -%}

{#- The deep n-well of each isolated p-well is tied to the p-well, so only its junction to the
    substrate stays, as the kit's parasitic diode. -#}
{%- macro well(name, node, size, devices) -%}
{%- set side = geometry.well(size, devices) %}
X{{ name }}_well vss {{ node }} {{ kit.isolation }} area={{ "%.6g" % side.area_um2 }} perim={{ "%.6g" % side.perimeter_um }}
{%- endmacro -%}

{#- c0 is the top plate, which goes on the pump node, and c1 the met3 bottom plate, on the clock. -#}
{%- macro capacitor(name, node, clock) -%}
{%- set side = geometry.capacitor_side_um(pump.flying_pf) %}
X{{ name }} {{ node }} {{ clock }} {{ kit.mim_cap }} w={{ kit.size(side) }} l={{ kit.size(side) }}
{%- endmacro -%}
