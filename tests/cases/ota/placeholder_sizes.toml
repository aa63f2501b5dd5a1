# The placeholder sizes of wl_ota from the first iteration of the gain cell's topology, before
# the sizing engine sized it (the schema of designs/gaincell/sizes.toml): the tests' and the
# benches' fixed case; the trim's feed MTF, its return sinks MTS1, MTS2 and its divider [trim] were
# added with the offset trim, at the engine's sizes of that day (`python3 -m weave_ladder.ota.bench loop --sizes tests/cases/ota/placeholder_sizes.toml`).

[cell]
name = "wl_gaincell"
ota = "wl_ota"

[ota]
pins = ["vdd", "vss", "vref", "vx", "fb", "out", "ibias", "f1", "f2", "itrim"]

[vref]
v = 0.45

[bias]
ibias_ua = 1.0

[[device]]
name = "MBN2"
model = "sg13_lv_nmos"
d = "ibias"
g = "ibias"
s = "vss"
b = "vss"
w_um = 5
l_um = 4
m = 1

[[device]]
name = "MBN3"
model = "sg13_lv_nmos"
d = "vbp"
g = "ibias"
s = "vss"
b = "vss"
w_um = 5
l_um = 4
m = 1

[[device]]
name = "MBP1"
model = "sg13_lv_pmos"
d = "vbp"
g = "vbp"
s = "vdd"
b = "vdd"
w_um = 2.25
l_um = 2
m = 1

[[device]]
name = "MPC1"
model = "sg13_lv_pmos"
d = "vcn"
g = "vbp"
s = "vdd"
b = "vdd"
w_um = 2.25
l_um = 2
m = 1

[[device]]
name = "MNC1"
model = "sg13_lv_nmos"
d = "vcn"
g = "vcn"
s = "nc1"
b = "vss"
w_um = 1.5
l_um = 1
m = 1

[[device]]
name = "MNC0"
model = "sg13_lv_nmos"
d = "nc1"
g = "vcn"
s = "vss"
b = "vss"
w_um = 0.5
l_um = 4
m = 1

[[device]]
name = "MPC3"
model = "sg13_lv_pmos"
d = "vcn2"
g = "vbp"
s = "vdd"
b = "vdd"
w_um = 2.25
l_um = 2
m = 1

[[device]]
name = "MNC3"
model = "sg13_lv_nmos"
d = "vcn2"
g = "vcn2"
s = "nc3"
b = "vss"
w_um = 0.8
l_um = 0.5
m = 1

[[device]]
name = "MNC4"
model = "sg13_lv_nmos"
d = "nc3"
g = "vcn2"
s = "vss"
b = "vss"
w_um = 0.7
l_um = 4
m = 1

[[device]]
name = "MNC2"
model = "sg13_lv_nmos"
d = "vcp"
g = "ibias"
s = "vss"
b = "vss"
w_um = 5
l_um = 4
m = 1

[[device]]
name = "MPC2"
model = "sg13_lv_pmos"
d = "vcp"
g = "vcp"
s = "pc1"
b = "vdd"
w_um = 2.8
l_um = 0.5
m = 1

[[device]]
name = "MPC0"
model = "sg13_lv_pmos"
d = "pc1"
g = "vcp"
s = "vdd"
b = "vdd"
w_um = 1
l_um = 2.6
m = 1

[[device]]
name = "MPA1"
model = "sg13_lv_pmos"
d = "vabn"
g = "vbp"
s = "vdd"
b = "vdd"
w_um = 2.25
l_um = 2
m = 1

[[device]]
name = "MNA2"
model = "sg13_lv_nmos"
d = "vabn"
g = "vabn"
s = "na"
b = "vss"
w_um = 1
l_um = 1
m = 1

[[device]]
name = "MNA4"
model = "sg13_lv_nmos"
d = "na"
g = "vcn2"
s = "nd"
b = "vss"
w_um = 3.2
l_um = 0.5
m = 1

[[device]]
name = "MNA1"
model = "sg13_lv_nmos"
d = "nd"
g = "na"
s = "vss"
b = "vss"
w_um = 2.2
l_um = 0.5
m = 1

[[device]]
name = "MNA5"
model = "sg13_lv_nmos"
d = "vabp"
g = "vcn"
s = "na3"
b = "vss"
w_um = 3
l_um = 1
m = 1

[[device]]
name = "MNA3"
model = "sg13_lv_nmos"
d = "na3"
g = "ibias"
s = "vss"
b = "vss"
w_um = 5
l_um = 4
m = 1

[[device]]
name = "MPA2"
model = "sg13_lv_pmos"
d = "vabp"
g = "vabp"
s = "pa"
b = "vdd"
w_um = 4
l_um = 2
m = 1

[[device]]
name = "MPA4"
model = "sg13_lv_pmos"
d = "pa"
g = "vcp"
s = "pd"
b = "vdd"
w_um = 11.2
l_um = 0.5
m = 1

[[device]]
name = "MPA3"
model = "sg13_lv_pmos"
d = "pd"
g = "pa"
s = "vdd"
b = "vdd"
w_um = 8
l_um = 0.5
m = 1

[[device]]
name = "MT"
model = "sg13_lv_pmos"
d = "tail"
g = "vbp"
s = "vdd"
b = "vdd"
w_um = 2.25
l_um = 2
m = 6

[[device]]
name = "M1"
model = "sg13_lv_pmos"
d = "f1"
g = "vref"
s = "tail"
b = "vdd"
w_um = 20
l_um = 2
m = 2

[[device]]
name = "M2"
model = "sg13_lv_pmos"
d = "f2"
g = "vx"
s = "tail"
b = "vdd"
w_um = 20
l_um = 2
m = 2

[[device]]
name = "M3"
model = "sg13_lv_nmos"
d = "f1"
g = "ibias"
s = "vss"
b = "vss"
w_um = 5
l_um = 4
m = 6

[[device]]
name = "M4"
model = "sg13_lv_nmos"
d = "f2"
g = "ibias"
s = "vss"
b = "vss"
w_um = 5
l_um = 4
m = 6

[[device]]
name = "M5"
model = "sg13_lv_nmos"
d = "d1"
g = "vcn"
s = "f1"
b = "vss"
w_um = 3
l_um = 1
m = 1

[[device]]
name = "M6"
model = "sg13_lv_nmos"
d = "n1"
g = "vcn"
s = "f2"
b = "vss"
w_um = 3
l_um = 1
m = 1

[[device]]
name = "M7"
model = "sg13_lv_pmos"
d = "s1"
g = "d1"
s = "vdd"
b = "vdd"
w_um = 2.25
l_um = 1
m = 1

[[device]]
name = "M8"
model = "sg13_lv_pmos"
d = "s2"
g = "d1"
s = "vdd"
b = "vdd"
w_um = 2.25
l_um = 1
m = 1

[[device]]
name = "M9"
model = "sg13_lv_pmos"
d = "d1"
g = "vcp"
s = "s1"
b = "vdd"
w_um = 5.6
l_um = 0.5
m = 1

[[device]]
name = "M10"
model = "sg13_lv_pmos"
d = "n1"
g = "vcp"
s = "s2"
b = "vdd"
w_um = 5.6
l_um = 0.5
m = 1

[[device]]
name = "M11"
model = "sg13_lv_pmos"
d = "a"
g = "n1"
s = "vdd"
b = "vdd"
w_um = 2.5
l_um = 0.5
m = 2

[[device]]
name = "M12"
model = "sg13_lv_nmos"
d = "b"
g = "ibias"
s = "vss"
b = "vss"
w_um = 5
l_um = 4
m = 6

[[device]]
name = "MABP"
model = "sg13_lv_pmos"
d = "b"
g = "vabp"
s = "a"
b = "vdd"
w_um = 4
l_um = 2
m = 3

[[device]]
name = "MABN"
model = "sg13_lv_nmos"
d = "a"
g = "vabn"
s = "b"
b = "vss"
w_um = 1
l_um = 1
m = 3

[[device]]
name = "MOPF"
model = "sg13_lv_pmos"
d = "pof"
g = "a"
s = "vdd"
b = "vdd"
w_um = 8
l_um = 0.5
m = 6

[[device]]
name = "MCPF"
model = "sg13_lv_pmos"
d = "fb"
g = "vcp"
s = "pof"
b = "vdd"
w_um = 11.2
l_um = 0.5
m = 6

[[device]]
name = "MONF"
model = "sg13_lv_nmos"
d = "nof"
g = "b"
s = "vss"
b = "vss"
w_um = 2.2
l_um = 0.5
m = 6

[[device]]
name = "MCNF"
model = "sg13_lv_nmos"
d = "fb"
g = "vcn2"
s = "nof"
b = "vss"
w_um = 3.2
l_um = 0.5
m = 6

[[device]]
name = "MOPO"
model = "sg13_lv_pmos"
d = "poo"
g = "a"
s = "vdd"
b = "vdd"
w_um = 8
l_um = 0.5
m = 6

[[device]]
name = "MCPO"
model = "sg13_lv_pmos"
d = "out"
g = "vcp"
s = "poo"
b = "vdd"
w_um = 11.2
l_um = 0.5
m = 6

[[device]]
name = "MONO"
model = "sg13_lv_nmos"
d = "noo"
g = "b"
s = "vss"
b = "vss"
w_um = 2.2
l_um = 0.5
m = 6

[[device]]
name = "MCNO"
model = "sg13_lv_nmos"
d = "out"
g = "vcn2"
s = "noo"
b = "vss"
w_um = 3.2
l_um = 0.5
m = 6

[[device]]
name = "MTF"
model = "sg13_lv_pmos"
d = "itrim"
g = "vbp"
s = "vdd"
b = "vdd"
w_um = 1.1
l_um = 2
m = 1

[[device]]
name = "MTS1"
model = "sg13_lv_nmos"
d = "f1"
g = "ibias"
s = "vss"
b = "vss"
w_um = 1.35
l_um = 4
m = 1

[[device]]
name = "MTS2"
model = "sg13_lv_nmos"
d = "f2"
g = "ibias"
s = "vss"
b = "vss"
w_um = 1.35
l_um = 4
m = 1

[cap]
name = "CC"
model = "cap_cmim"
plus = "a"
minus = "f2"
w_um = 26
l_um = 26

[trim]
name = "wl_trim"
bits = 5
mid_code = 16
unit_w_um = 0.5
unit_l_um = 10.0
switch_units = 2
series_units = 4
term_units = 2
driver_nmos_w_um = 1.0
driver_nmos_l_um = 0.13
driver_pmos_w_um = 2.0
driver_pmos_l_um = 0.13
