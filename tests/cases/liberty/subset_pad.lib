library ("subset_pad") {
	time_unit : "1ns";
	capacitive_load_unit(1.000000, "pf");
	lu_table_template ("delay") {
		variable_1 : "input_net_transition";
		index_1("0.01, 0.5");
	}
	cell ("sky130_fd_io__top_gpiov2") {
		area : 15000.000000;
		bus (DM) {
			direction : input;
			pin ("DM[1]") {
				direction : "input";
			}
			pin ("DM[0]") {
				direction : "input";
			}
		}
		pg_pin (VCCD) {
			voltage_name : "VCCD";
			pg_type : "primary_power";
		}
		pin (OUT) {
			direction : "input";
			capacitance : 0.0112044;
		}
		pin ("OE_N") {
			direction : "input";
			capacitance : 0.0051;
		}
		pin ("INP_DIS") {
			direction : "input";
		}
		pin (SLOW) {
			direction : "input";
		}
		pin (IN) {
			direction : "output";
			function : "(PAD&!INP_DIS)";
			timing () {
				related_pin : "PAD";
				timing_type : "combinational";
				cell_rise ("delay") {
					values("0.41, 0.52");
				}
			}
		}
		pin (PAD) {
			direction : "inout";
			function : "(OUT)";
			three_state : "OE_N";
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				when : "!OE_N & DM[1] & !SLOW";
				cell_rise ("delay") {
					values("2.21, 2.64");
				}
			}
			timing () {
				related_pin : "OUT";
				timing_type : "combinational";
				when : "!OE_N & !DM[1] & !SLOW";
				cell_rise ("delay") {
					values("2.35, 2.78");
				}
			}
			timing () {
				related_pin : "OE_N";
				timing_type : "three_state_enable";
				cell_rise ("delay") {
					values("1.10, 1.20");
				}
			}
			internal_power () {
				related_pin : "OUT";
				rise_power ("scalar") {
					values("0.5");
				}
			}
		}
		pin ("TIE_HI_ESD") {
			direction : "output";
			function : "1";
		}
		leakage_power () {
			when : "SLOW";
			value : 0.2;
		}
	}
	cell ("sky130_ef_io__gpiov2_pad") {
		pin (PAD) {
			direction : "inout";
		}
	}
}
