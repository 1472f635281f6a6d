* div_1300mhz: every ratio 16 to 25 counted from a 1.3 GHz input
.param fin=1.3g
.include benches/divider_body.sp
.end
