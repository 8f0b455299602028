library ("case_unbalanced") {
	time_unit : "1ns";
	cell ("pad") {
		area : 1.0;
		pin ("A") {
			direction : input;
		}
		}
	}
}
