* The cells of bench supply
* bandgap, extracted by the project
* bandgap
* power_down
* startup
* output_buffer
