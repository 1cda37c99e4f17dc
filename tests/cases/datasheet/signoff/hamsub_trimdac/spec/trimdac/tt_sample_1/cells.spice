* The cells of bench trimdac
* hamsub_trimdac, extracted by the project
.subckt hamsub_trimdac outp outn
.ends
