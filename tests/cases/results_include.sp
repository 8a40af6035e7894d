* results_include.sp: the drawn block comes through an include
.include results_part.spice
xdut a b top_part
.end
