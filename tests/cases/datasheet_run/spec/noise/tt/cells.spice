* The cells of bench noise
* vref_core, extracted by the project
* vref_core
