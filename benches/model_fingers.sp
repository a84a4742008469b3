ESCAL model fit: replica fingers at VDD/2 with their gates on

* supply, gates driven to the rails through 50 ohm
vsup vdd 0 {vdd}
vgon gons 0 {vdd}
rgon gons gon 50
vgoff goffs 0 0
rgoff goffs goff 50

* drains held at VDD/2 by sources that read the current
vpdr npdr 0 {vdd/2}
vpdrh npdrh 0 {vdd/2}
vpur npur 0 {vdd/2}
xpdr npdr gon 0 escal_pd_rep
xpdrh npdrh gon 0 escal_pd_rep_half
xpur npur goff vdd escal_pu_rep

.control
set num_threads=1
op
let pd_finger_s = -i(vpdr) / v(npdr)
let pd_half_finger_s = -i(vpdrh) / v(npdrh)
let pu_finger_s = i(vpur) / (v(vdd) - v(npur))
if pd_finger_s le 0 | pd_half_finger_s le 0 | pu_finger_s le 0
  echo "error: a replica finger carries no current at VDD/2"
else
  print pd_finger_s pd_half_finger_s pu_finger_s
end
.endc
.end
