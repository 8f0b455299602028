library ("case_truncated") {
	time_unit : "1ns";
	cell ("pad") {
		pin ("A") {
			direction : input;
		}
		pin ("B") {
			direction : out