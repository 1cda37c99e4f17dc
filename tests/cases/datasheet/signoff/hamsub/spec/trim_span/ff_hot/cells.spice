* The cells of bench trim_span
* hamsub_flash, extracted by the project
* hamsub_gm, extracted by the project
* hamsub_trimdac, extracted by the project
.subckt hamsub_trimdac outp outn
.ends
