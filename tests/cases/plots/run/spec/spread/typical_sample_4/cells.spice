* The cells of bench spread
* bandgap, extracted by the project
* bandgap
* power_down
* startup
* output_buffer
