* The cells of bench modes_sp
* lna_core, extracted by the project
