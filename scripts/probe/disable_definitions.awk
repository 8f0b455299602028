# Probe of disable measures beside ours (issue 22, doc/results.md "Disable measures beside
# ours"). Reads a three_state_disable deck written by `ark-derate characterise` and writes
# a deck that keeps our measure and adds, for each edge:
#   dep_E      OE_N at its threshold until PAD has left its level before the disable by
#              DEPART volts towards the pull rail, with the table's load on PAD;
#   dep_E_nl   the same with the external load removed (only the pad's own capacitance
#              and the pull resistor), a figure that the table would repeat at every load;
#   pin_E_nl   OE_N at its threshold until the pin current (the pull resistor's current,
#              the load being removed) has fallen to LEAK of its value before the disable.
# Every edge block of the deck (from "option temp=" to "meas tran share_end_") is run a
# second time with the load removed, so the probe deck takes twice the deck's time.
# Run as: awk -v DEPART=0.3 -v LEAK=1e-3 -f disable_definitions.awk deck.sp > probe.sp

BEGIN {
    if (DEPART == "" || LEAK == "") {
        print "disable_definitions.awk: set DEPART and LEAK with -v" > "/dev/stderr"
        failed = 1
        exit 1
    }
}

/^save v\(OE_N\) v\(PAD\)$/ { print $0 " i(v_pad_drive)"; saved = 1; next }

/^option temp=/ { inblock = 1; count = 0 }

inblock { block[++count] = $0 }

!inblock { print }

/^meas tran share_end_(rise|fall) / {
    edge = ($3 ~ /rise$/) ? "rise" : "fall"
    emit("", 0)
    emit("_nl", 1)
    inblock = 0
    edges++
}

function emit(suffix, noload,    i, line, words) {
    for (i = 1; i <= count; i++) {
        line = block[i]
        if (noload && line ~ /^tran /) print "alter c_pad = 0"
        if (suffix != "" && line ~ /^meas tran /) {
            split(line, words, " ")
            sub("^meas tran " words[3] " ", "meas tran " words[3] suffix " ", line)
        }
        if (suffix != "" && line ~ /^let driver_share = /) sub(/settled_(rise|fall)$/, "&" suffix, line)
        print line
    }
    # the pull resistor raises PAD on the rise edge and lowers it on the fall edge
    print "meas tran pad_start_" edge suffix " find v(PAD) at=5e-10"
    if (edge == "rise") {
        print "let depart_at = pad_start_" edge suffix " + " DEPART
    } else {
        print "let depart_at = pad_start_" edge suffix " - " DEPART
    }
    print "meas tran dep_" edge suffix " trig v(OE_N) val=" threshold() " rise=1 targ v(PAD) val=$&depart_at " edge "=1"
    if (noload) {
        print "meas tran pin_start_" edge suffix " find i(v_pad_drive) at=5e-10"
        print "let pin_share = abs(i(v_pad_drive)) / abs(pin_start_" edge suffix ")"
        print "meas tran pin_" edge suffix " trig v(OE_N) val=" threshold() " rise=1 targ pin_share val=" LEAK " fall=last"
    }
}

# OE_N's threshold as our measure names it in the block
function threshold(    i, found) {
    for (i = 1; i <= count; i++) {
        if (match(block[i], /trig v\(OE_N\) val=[^ ]+/)) {
            found = substr(block[i], RSTART + 17, RLENGTH - 17)
        }
    }
    if (found == "") {
        print "disable_definitions.awk: no OE_N threshold in an edge block" > "/dev/stderr"
        failed = 1
        exit 1
    }
    return found
}

END {
    if (failed) exit 1
    if (!saved || edges == 0) {
        print "disable_definitions.awk: not a disable deck (no save line or no edge block)" > "/dev/stderr"
        exit 1
    }
}
