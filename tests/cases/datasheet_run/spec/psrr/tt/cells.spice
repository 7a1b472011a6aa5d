* The cells of bench psrr
* vref_core, extracted by the project
* vref_core
