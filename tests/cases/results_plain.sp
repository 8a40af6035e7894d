* results_plain.sp: a block whose name only starts like the drawn one
xdut a b drawn_block_copy
.end
