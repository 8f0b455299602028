* A model library with an empty tt section, for the decks of the stand-in pads
* (tests/cases/rc_pad.sp, tests/cases/disable_pad.sp), which hold no kit device, so that
* their tests need no kit file. When decks still loaded the kit's libs.tech/combined library
* by .lib, a deck on it spent about 10 s before its first point, and one on this file about
* 0.04 s, with the same measures (doc/results.md, stub-models-1).
.lib tt
.endl tt
