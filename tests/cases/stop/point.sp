echo ARK_POINT {index}
let largest = {tmax}
if largest > {stop_above}
alter vt dc=1
else
alter vt dc=0
end
tran 10p {tstop} 0 {tmax}
meas tran vm find v(m) at={at}
{after}
