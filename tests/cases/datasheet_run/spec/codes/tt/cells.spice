* The cells of bench codes
* vref_core, extracted by the project
* vref_core
