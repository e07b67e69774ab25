{#- Devices and stages shared by the cells of both kits, one instance per finger.
    A stage's instances are named X{stage}_{part}_{finger}, which the layout reads back. -#}

{%- macro device(name, model, d, g, s, b, size) -%}
{%- for finger in range(size.fingers) %}
X{{ name }}_{{ finger }} {{ d }} {{ g }} {{ s }} {{ b }} {{ model }} w={{ kit.size(size.w) }} l={{ kit.size(size.l) }}
{%- endfor %}
{%- endmacro -%}

{#- The pull-down NMOS, a series stack of size.stack levels on one gate. Level 0 at the
    output is part n and level k part nk, and the inner nodes {stage}_s1, {stage}_s2 ...
    count down from the output. -#}
{%- macro pulldown(name, a, y, size) -%}
{%- for level in range(size.stack) %}
{%- set drain = y if level == 0 else name ~ "_s" ~ level %}
{%- set source = "vss" if level == size.stack - 1 else name ~ "_s" ~ (level + 1) %}
{{ device(name ~ "_n" ~ (level or ""), kit.nmos.name, drain, a, source, "vss", size) }}
{%- endfor %}
{%- endmacro -%}

{%- macro inverter(name, a, y, sizes) -%}
{{ device(name ~ "_p", kit.pmos.name, y, a, "vin", "vin", sizes.pmos) }}
{{ pulldown(name, a, y, sizes.nmos) }}
{%- endmacro -%}

{%- macro pside(name, a, y, sizes) -%}
{{ device(name ~ "_pu", kit.pmos.name, name ~ "_m", a, "vin", "vin", sizes.pmos) }}
{{ device(name ~ "_pd", kit.pmos.name, y, a, name ~ "_m", "vin", sizes.pmos) }}
{{ device(name ~ "_pf", kit.pmos.name, "vss", y, name ~ "_m", "vin", sizes.feedback) }}
{%- endmacro -%}

{%- macro schmitt_p(name, a, y, sizes) -%}
{{ pside(name, a, y, sizes) }}
{{ pulldown(name, a, y, sizes.nmos) }}
{%- endmacro -%}

{%- macro schmitt(name, a, y, sizes) -%}
{{ pside(name, a, y, sizes) }}
{{ device(name ~ "_nu", kit.nmos.name, y, a, name ~ "_k", "vss", sizes.nmos) }}
{{ device(name ~ "_nd", kit.nmos.name, name ~ "_k", a, "vss", "vss", sizes.nmos) }}
{{ device(name ~ "_nf", kit.nmos.name, "vin", y, name ~ "_k", "vss", sizes.nfeedback) }}
{%- endmacro -%}

{%- macro stage(kind, name, a, y, sizes) -%}
{%- if kind == "inverter" -%}
{{ inverter(name, a, y, sizes) }}
{%- elif kind == "schmitt_p" -%}
{{ schmitt_p(name, a, y, sizes) }}
{%- elif kind == "schmitt" -%}
{{ schmitt(name, a, y, sizes) }}
{%- endif -%}
{%- endmacro -%}
