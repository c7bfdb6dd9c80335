v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 {{ -half }} 60 {{ -half }} {}
L 4 -60 {{ half }} 60 {{ half }} {}
L 4 -60 {{ -half }} -60 {{ half }} {}
L 4 60 {{ -half }} 60 {{ half }} {}
{% for pin in pins %}
{% if pin.side == "left" %}
B 5 -82.5 {{ pin.y - 2.5 }} -77.5 {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
L 4 -80 {{ pin.y }} -60 {{ pin.y }} {}
T {{ pin.name | braced }} -56 {{ pin.y }} 0 0 0.2 0.2 {vcenter=true}
{% elif pin.side == "right" %}
B 5 77.5 {{ pin.y - 2.5 }} 82.5 {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
L 4 80 {{ pin.y }} 60 {{ pin.y }} {}
T {{ pin.name | braced }} 56 {{ pin.y }} 0 1 0.2 0.2 {vcenter=true}
{% elif pin.side == "top" %}
B 5 -2.5 {{ pin.y - 2.5 }} 2.5 {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
L 4 0 {{ pin.y }} 0 {{ -half }} {}
T {{ pin.name | braced }} 0 {{ -half + 3 }} 0 0 0.2 0.2 {hcenter=true}
{% else %}
B 5 -2.5 {{ pin.y - 2.5 }} 2.5 {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
L 4 0 {{ pin.y }} 0 {{ half }} {}
T {{ pin.name | braced }} 0 {{ half - 14 }} 0 0 0.2 0.2 {hcenter=true}
{% endif %}
{% endfor %}
T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 65 {{ -half - 20 }} 0 0 0.2 0.2 {}
{# shown only while the symbol itself is open #}
T {{ note | braced }} -60 {{ half + 30 }} 0 0 0.1 0.1 {hide=instance}
