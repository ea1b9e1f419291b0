* photodiode: 5 pF junction, 10 Gohm shunt, 100 ohm series
* The photocurrent source of a bench pushes into the junction node, anode side.
.subckt photodiode pd vpd junction
cj junction vpd 5p
rsh junction vpd 10g
rs junction pd 100
.ends photodiode
