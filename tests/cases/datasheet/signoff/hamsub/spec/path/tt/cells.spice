* The cells of bench path
* hamsub_flash, extracted by Magic
.subckt hamsub_flash inp inn
.ends
