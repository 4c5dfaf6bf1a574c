* The cells of bench sp_pd
* lna_core, extracted by the project
