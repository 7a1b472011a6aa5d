* The cells of bench startup
* vref_core, extracted by the project
* vref_core
