echo ARK_POINT {index}
{alters_rise}
tran {tstep} {tstop} 0 {tmax}
{driver_sum}
meas tran settled_rise find driver_current at={settled_at}
let driver_share = driver_current / settled_rise
meas tran cell_rise trig v({related_node}) val={related_rise} rise=1 targ driver_share val={leak_share} fall=last
meas tran share_end_rise find driver_share at={end_at}
{alters_fall}
tran {tstep} {tstop} 0 {tmax}
{driver_sum}
meas tran settled_fall find driver_current at={settled_at}
let driver_share = driver_current / settled_fall
meas tran cell_fall trig v({related_node}) val={related_rise} rise=1 targ driver_share val={leak_share} fall=last
meas tran share_end_fall find driver_share at={end_at}
