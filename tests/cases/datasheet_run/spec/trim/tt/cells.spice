* The cells of bench trim
* vref_core, extracted by the project
* vref_core
