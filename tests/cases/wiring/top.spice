* two blocks joined by one wire
.subckt top vss a b
xone vss a mid one
xtwo vss mid b two
.ends top
