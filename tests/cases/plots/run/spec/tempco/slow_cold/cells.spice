* The cells of bench tempco
* bandgap, extracted by the project
* bandgap
* power_down
* startup
* output_buffer
