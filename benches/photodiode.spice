* roapeak photodiode model
.subckt photodiode pd in
* junction, series resistance, bond pad
Cj  pd 0  250f
Rs  pd in 50
Cpad in 0 50f
.ends photodiode
