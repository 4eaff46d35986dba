* parent that names a cell no file defines
.include cells.spice

.subckt chain in out vdd vss
x1 in mid vdd vss inverter
x2 mid out vdd vss nand_two
.ends chain
