* The cells of bench encoder
.subckt hamsub_filter bbp bbn
.ends
