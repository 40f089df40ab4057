rinner a b 1k
.include ../deep.spice
