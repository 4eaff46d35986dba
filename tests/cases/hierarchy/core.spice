* parent of the hierarchy test
.include cells.spice

.SUBCKT Buffer in out vdd vss
X1 in mid vdd vss inverter
X2 mid out vdd vss INVERTER
Rload out vss 1k
.ENDS Buffer
