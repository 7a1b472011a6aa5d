* The cells of bench loop
* vref_core, extracted by the project
* vref_core
