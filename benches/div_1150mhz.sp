* div_1150mhz: every ratio 16 to 25 counted from a 1.15 GHz input
.param fin=1.15g
.include benches/divider_body.sp
.end
