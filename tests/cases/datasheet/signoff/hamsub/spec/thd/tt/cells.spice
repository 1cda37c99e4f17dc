* The cells of bench thd
* hamsub_flash, extracted by Magic
* hamsub_gm, extracted by the project
.subckt hamsub_gm inp inn
.ends
.subckt hamsub_flash inp inn
.ends
