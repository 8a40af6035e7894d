* results_part.spice: holds the drawn block
.subckt top_part A B
xblock A B drawn_block
.ends top_part
