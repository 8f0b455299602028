* RC delay points for measure parsing
Vin in 0 pulse(0 1 1n 100p 100p 10n 20n)
R1 in out 1k
C1 out 0 1p

.control
let resistance = vector(3)
let resistance[0] = 1k
let resistance[1] = 2k
let resistance[2] = 3k
let k = 0
while k < 3
  echo ARK_POINT $&k
  alter R1 = resistance[k]
  tran 10p 8n
  meas tran Rise_Delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
  meas tran slew trig v(out) val=0.2 rise=1 targ v(out) val=0.8 rise=1
  meas tran never trig v(in) val=0.5 rise=1 targ v(out) val=2.0 rise=1
  meas tran vmax max v(out)
  meas tran tcross when v(out)=0.5
  meas tran bad when v(out)=5
  let k = k + 1
end
.endc
.end
