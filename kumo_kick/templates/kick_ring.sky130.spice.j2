{#- kick_ring on SKY130, sizes in microns -#}
{%- extends "kick_ring.spice.j2" -%}
