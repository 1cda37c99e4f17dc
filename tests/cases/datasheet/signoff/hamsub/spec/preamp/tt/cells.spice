* The cells of bench preamp
* hamsub_flash, extracted by Magic
.subckt hamsub_flash inp inn
.ends
