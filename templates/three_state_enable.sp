echo ARK_POINT {index}
{alters}
tran {tstep} {tstop} 0 {tmax}
meas tran cell_rise trig v({related_node}) val={related_fall} fall=1 targ v({pin_node}) val={pin_rise} rise=1
meas tran cell_fall trig v({related_node}) val={related_fall} fall=2 targ v({pin_node}) val={pin_fall} fall=1
meas tran rise_transition trig v({pin_node}) val={slew_lower_rise} rise=1 targ v({pin_node}) val={slew_upper_rise} rise=1
meas tran fall_transition trig v({pin_node}) val={slew_upper_fall} fall=1 targ v({pin_node}) val={slew_lower_fall} fall=1
meas tran pin_start find v({pin_node}) at={start_at}
meas tran pin_high find v({pin_node}) at={high_at}
meas tran pin_low find v({pin_node}) at={low_at}
