echo ARK_POINT {index}
{alters}
tran {tstep} {tstop} 0 {tmax}
meas tran charge_rise integ i({source}) from={rise_from} to={rise_to}
meas tran charge_fall integ i({source}) from={fall_from} to={fall_to}
