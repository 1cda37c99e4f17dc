* The cells of bench thd
* hamsub_flash, extracted by Magic
.subckt hamsub_flash inp inn
.ends
