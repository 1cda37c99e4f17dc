* The cells of bench flash
* hamsub_flash, extracted by Magic
.subckt hamsub_flash inp inn
.ends
