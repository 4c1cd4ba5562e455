process_sense : current of the ring source's sensing fin
* ------------------------------------------------------------------------------------------------
* process_sense.sp : current of the ring source's sensing fin
* ------------------------------------------------------------------------------------------------
* bench/ring_source.inc tells the corner from this current, so the corners' ranges over the
* temperature range must stay apart.

Vsense  sense   0       0.7
Nsense  sense   sense   0       0       nmos_lvt        nfin=1

.control
op
let sense_ua = -i(vsense)*1e6
print sense_ua
.endc
.end
