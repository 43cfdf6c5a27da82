* bench spad: junction plus an avalanche that runs only while photon is high
.subckt spad_model an photon
cj an 0 100f
* the source only pushes current into the anode and fades to zero as the anode reaches vex
bav 0 an i = max({vex} - v(an), 0) / 1k * max(min(v(photon), 1), 0)
.ends spad_model
