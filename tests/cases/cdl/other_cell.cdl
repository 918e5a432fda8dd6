* test input: a good subcircuit, but not the one asked for
.SUBCKT inv_9 A Y
*.PININFO A:I Y:O
.ENDS inv_9
