* The cells of bench tune
* hamsub_flash, extracted by the project
* hamsub_gm, extracted by the project
