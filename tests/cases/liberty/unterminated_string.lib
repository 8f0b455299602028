library ("case_string") {
	time_unit : "1ns";
	cell ("pad") {
		pin ("A") {
			direction : input;
			related_power_pin : "VDDIO;
		}
	}
}
