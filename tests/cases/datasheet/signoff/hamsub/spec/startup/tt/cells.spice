* The cells of bench startup
.subckt hamsub_filter bbp bbn
.ends
