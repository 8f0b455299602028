library ("case_twice") {
	time_unit : "1ns";
	voltage_unit : "1V";
	current_unit : "1mA";
	pulling_resistance_unit : "1kohm";
	capacitive_load_unit (1, pf);
	cell ("pad") {
		pin ("A") {
			direction : input;
		}
	}
	cell ("pad") {
		pin ("B") {
			direction : input;
		}
	}
}
