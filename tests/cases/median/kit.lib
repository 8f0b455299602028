library (median_kit) {
	time_unit : "1ns";
	capacitive_load_unit (1.000000, pf);
	lu_table_template ("del_1_3_3") {
		variable_1 : "input_net_transition";
		index_1("1, 2, 3");
		variable_2 : "total_output_net_capacitance";
		index_2("1, 2, 3");
	}
	cell ("sky130_fd_io__top_gpiov2") {
		pin (PAD) {
			direction : "inout";
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				when : "(  !OE_N & DM[2] & DM[1] & !DM[0] & !SLOW )";
				cell_rise ("del_1_3_3") {
					index_1("0.01, 0.5, 1.5");
					index_2("0.01, 10, 100");
					values("1.20, 1.60, 4.90", \
					  "1.35, 1.80, 5.10", \
					  "1.70, 2.20, 5.60");
				}
				cell_fall ("del_1_3_3") {
					index_1("0.01, 0.5, 1.5");
					index_2("0.01, 10, 100");
					values("1.10, 1.50, 4.20", \
					  "1.25, 1.70, 4.40", \
					  "1.60, 2.10, 4.90");
				}
			}
		}
	}
}
