* {{TITLE}}
* One copy of the cell with a source on every input and a load on every output.
* Storage nodes named by the cell description are held at their case's level
* through the operating point and let go 6 ps into the transient.
.lib {{MODELS}} {{SECTION}}
.temp {{TEMP}}
.option noinit chgtol=1e-16 trtol=1

{{SUBCKT}}

vvdd vdd 0 {{VDD}}
vvss vss 0 0
{{SOURCES}}
xdut {{PORTS}} {{CELL}}
{{LOADS}}

vinitgate initgate 0 pwl(0 1 2p 1 6p 0)
{{INIT}}

{{PLAN}}
.end
