* The cells of bench gm
* hamsub_gm, extracted by the project
.subckt hamsub_gm inp inn
.ends
