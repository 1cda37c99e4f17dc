* The cells of bench filter
* hamsub_flash, extracted by Magic
.subckt hamsub_flash inp inn
.ends
