* {{TITLE}}
* One copy of the cell with a source on every input and a load on every output.
* The nodes of a sequential cell are held at their case's start voltages
* through the operating point, by one shared gate or by a gate each, and let
* go 6 ps into the transient.
.lib {{MODELS}} {{SECTION}}
.temp {{TEMP}}
.option noinit chgtol=1e-16 trtol=1

{{SUBCKT}}

vvdd vdd 0 {{VDD}}
vvss vss 0 0
{{SOURCES}}
xdut {{PORTS}} {{CELL}}
{{LOADS}}

{{INIT}}

{{PLAN}}
.end
