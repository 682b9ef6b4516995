* channel bench: insertion loss of the trace alone at 1 GHz between 50 ohm ports
*
* A 1 V ac source behind 50 ohm drives the channel's in port; out is loaded by 50 ohm. The pads are
* not in this deck (the row is the trace alone). S21 = 2*V(out)/V(source), and
* loss_db = -20 log10 |S21| at 1 GHz. Also printed: the loss at 500 MHz and 2 GHz and the group
* delay at 1 GHz, for the record of the channel's shape (no row holds them).
.include fixture/channel.sp
vsrc src 0 dc 0 ac 1
rsrc src in 50
xch  in out channel
rload out 0 50
.control
* 1 MHz steps from 400 MHz to 2.4 GHz: 500 MHz, 1 GHz and 2 GHz are grid points.
ac lin 2001 0.4e9 2.4e9
let s21 = 2*v(out)/v(src)
let ildb = -20*log10(abs(s21))
meas ac loss_db find ildb at=1e9
meas ac loss_500m_db find ildb at=5e8
meas ac loss_2g_db find ildb at=2e9
* group delay at 1 GHz from the phase of S21 at 999 MHz and 1001 MHz (points 599 and 601)
let phs = unwrap(phase(s21))
let delay_ps = -1e12*(phs[601]-phs[599])/(2*pi*(frequency[601]-frequency[599]))
echo "loss_db = $&loss_db"
echo "loss_500m_db = $&loss_500m_db"
echo "loss_2g_db = $&loss_2g_db"
echo "delay_ps = $&delay_ps"
.endc
.end
