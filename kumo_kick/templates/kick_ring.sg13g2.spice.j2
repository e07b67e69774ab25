{#- kick_ring on SG13G2, sizes in metres -#}
{%- extends "kick_ring.spice.j2" -%}
{%- block notes %}
* sizes in metres, one instance per finger of at most {{ kit.max_finger_um | int }} um (the PSP models hold no wider finger)
{% endblock -%}
