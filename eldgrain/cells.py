# ------------------------------------------------------------------
# cells.py: test cells of the primitive library
# ------------------------------------------------------------------
# Sizes in nm. The OTA sizes follow the plan's noise sizing: input
# pairs of about 400 um2 of gate per device in two rows, NMOS mirror
# devices of 256 to 384 um2, PMOS mirror devices of 48 to 72 um2.

CELLS = {
    # name                 primitive    device           parameters
    "pair_n_small":       ("diff_pair", "nfet_01v8",     dict(width=2000,  length=500,   fingers=4, rows=1)),
    "pair_p_small":       ("diff_pair", "pfet_01v8_lvt", dict(width=2000,  length=500,   fingers=4, rows=1)),
    "pair_n_ota":         ("diff_pair", "nfet_01v8",     dict(width=5000,  length=10000, fingers=8, rows=2)),
    "pair_p_ota":         ("diff_pair", "pfet_01v8_lvt", dict(width=10000, length=5000,  fingers=8, rows=2)),
    "mirror_n_small":     ("mirror",    "nfet_01v8",     dict(width=2000,  length=1000,  ratio=[2, 3],    units=1, rows=1)),
    "mirror_p_small":     ("mirror",    "pfet_01v8_lvt", dict(width=2000,  length=1000,  ratio=[2, 3],    units=1, rows=1)),
    "mirror_n_ota":       ("mirror",    "nfet_01v8",     dict(width=8000,  length=4000,  ratio=[2, 3],    units=2, rows=2)),
    "mirror_p_ota":       ("mirror",    "pfet_01v8_lvt", dict(width=3000,  length=2000,  ratio=[2, 3],    units=2, rows=2)),
    "mirror3_n_small":    ("mirror",    "nfet_01v8",     dict(width=1000,  length=1000,  ratio=[2, 3, 3], units=2, rows=1)),
    "mirror3_p_small":    ("mirror",    "pfet_01v8_lvt", dict(width=1000,  length=1000,  ratio=[2, 3, 3], units=2, rows=1)),
    "mirror3_n_ota":      ("mirror",    "nfet_01v8",     dict(width=8000,  length=4000,  ratio=[2, 3, 3], units=2, rows=1)),
    "mirror3_p_ota":      ("mirror",    "pfet_01v8_lvt", dict(width=3000,  length=2000,  ratio=[2, 3, 3], units=2, rows=1)),
    "cascode_n_small":    ("cascode",   "nfet_01v8",     dict(width=1000,  length=500,   cascode_length=500,  fingers=4, rows=1)),
    "cascode_p_small":    ("cascode",   "pfet_01v8_lvt", dict(width=1000,  length=500,   cascode_length=500,  fingers=4, rows=1)),
    "cascode_n_ota":      ("cascode",   "nfet_01v8",     dict(width=4000,  length=8000,  cascode_length=1000, fingers=8, rows=2)),
    "cascode_p_ota":      ("cascode",   "pfet_01v8_lvt", dict(width=3000,  length=3000,  cascode_length=1000, fingers=8, rows=2)),
    # the OTA's forms: 2:3:3 rows round a dummy unit, cascodes on their own sources
    "mirror3_n_centred":  ("mirror",    "nfet_01v8",     dict(width=2000,  length=1000,  ratio=[2, 3, 3], units=2, rows=2, own_gates=(1,), centre_dummy=True)),
    "cascode_pair_p":     ("cascode_pair", "pfet_01v8_lvt", dict(width=2000, length=1000, fingers=4, rows=1)),
    # guard rings around small groups, each tied to one port
    "ring_ptap_pair_n":   ("ring",      "nfet_01v8",     dict(kind="ptap",   inner="diff_pair", net="VSS", bulk="VSS", width=2000, length=500, fingers=4, rows=1)),
    "ring_nwell_pair_p":  ("ring",      "pfet_01v8_lvt", dict(kind="ntap",   inner="diff_pair", net="S",   bulk="S",   width=2000, length=500, fingers=4, rows=1)),
    "ring_nwell_mirror_p": ("ring",     "pfet_01v8_lvt", dict(kind="ntap",   inner="mirror",    net="VDD", bulk="VDD", width=2000, length=1000, ratio=[2, 3], units=1, rows=1)),
    "ring_dnwell_pair_n": ("ring",      "nfet_01v8",     dict(kind="dnwell", inner="diff_pair", net="VDD", bulk="B",   width=2000, length=500, fingers=4, rows=1)),
    # passives: MiM units of one size, a tapped string, a 3x3 PNP array
    "mim_1_10":           ("mim",       "cap_mim_m3_1",  dict(unit=4000, ratio=[1, 10])),
    "mim_1_100":          ("mim",       "cap_mim_m3_1",  dict(unit=2000, ratio=[1, 100])),
    "res_small":          ("resistor",  "res_xhigh_po_0p35", dict(width=350, segment=5000, segments=4, taps=[1, 3])),
    "res_rb":             ("resistor",  "res_xhigh_po_0p35", dict(width=350, segment=5000, segments=18, taps=[6, 14])),
    "pnp_3x3":            ("pnp",       "pnp_05v5_W3p40L3p40", dict()),
}
