* The cells of bench cal
* hamsub_flash, extracted by Magic
.subckt hamsub_flash inp inn
.ends
