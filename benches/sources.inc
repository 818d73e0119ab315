* references and common-mode levels through their source impedance
vrefp_src refpsrc 0 1.25
rrefp refpsrc vrefp 10
vrefn_src refnsrc 0 0.45
rrefn refnsrc vrefn 10
vcm_src vcmsrc 0 0.85
rvcm vcmsrc vcm 10
vcmi_src vcmisrc 0 0.40
rvcmi vcmisrc vcmi 10

* input through 50 Ohm per side
rinp srcp vinp 50
rinn srcn vinn 50
