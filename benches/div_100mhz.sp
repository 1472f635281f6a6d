* div_100mhz: every ratio 16 to 25 counted from a 100 MHz input
.param fin=100meg
.include benches/divider_body.sp
.end
