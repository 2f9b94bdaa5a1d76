* sokwl sense offset, one mismatch sample

.include header.spice
.include supplies.spice
.include netlist.spice
.include offset_deck.spice
