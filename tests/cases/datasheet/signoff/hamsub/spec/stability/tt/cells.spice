* The cells of bench stability
.subckt hamsub_filter bbp bbn
.ends
