library ("case_values_row") {
	time_unit : "1ns";
	capacitive_load_unit (1, pf);
	lu_table_template (delay_2x3) {
		variable_1 : input_net_transition;
		variable_2 : total_output_net_capacitance;
		index_1 ("0.1, 0.5");
		index_2 ("1.6, 4.0, 15.6");
	}
	cell ("pad") {
		pin ("A") {
			direction : input;
		}
		pin ("Y") {
			direction : output;
			function : "A";
			timing () {
				related_pin : "A";
				cell_rise (delay_2x3) {
					values ("1.0, 1.2, 2.0", \
						"1.1, 1.3");
				}
			}
		}
	}
}
