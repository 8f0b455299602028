library (median_ours) {
	time_unit : "1ns";
	capacitive_load_unit (1, pf);
	lu_table_template (delay_2_4) {
		variable_1 : input_net_transition;
		variable_2 : total_output_net_capacitance;
		index_1 ("1, 2");
		index_2 ("1, 2, 3, 4");
	}
	cell (sky130_fd_io__top_gpiov2) {
		pin (PAD) {
			direction : inout;
			timing () {
				related_pin : "OUT";
				when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW";
				cell_rise (delay_2_4) {
					index_1 ("0.01, 1.5");
					index_2 ("0.01, 10, 100, 200");
					values ("1.30, 1.70, 5.20, 9.00", \
						"1.80, 2.40, 5.90, 9.80");
				}
				cell_fall (delay_2_4) {
					index_1 ("0.01, 1.5");
					index_2 ("0.01, 10, 100, 200");
					values ("1.00, 1.40, 4.00,