* A model library with an empty tt section, for the decks of the stand-in pads
* (tests/cases/rc_pad.sp, tests/cases/disable_pad.sp), which hold no kit device. A deck
* that loads the kit's libs.tech/combined library spends about 10 s parsing it before its
* first point, and one on this file about 0.04 s, with the same measures (doc/results.md,
* stub-models-1).
.lib tt
.endl tt
