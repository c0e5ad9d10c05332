"""SKY130 drawing layers"""

# map drawing layers to GDS layer and datatype
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)

# Mark poly resistors. A res_high_po is poly under RPM, with POLYRES over its body only.
POLYRES = (66, 13)
RPM = (86, 20)
URPM = (79, 20)

# isolate a second ground
SUBCUT = (81, 53)

# put port labels on text layers
LABEL = {
    LI1: (67, 5),
    MET1: (68, 5),
    MET2: (69, 5),
    MET3: (70, 5),
    MET4: (71, 5),
    MET5: (72, 5),
}

# stack metals and their cuts
METALS = [LI1, MET1, MET2, MET3, MET4, MET5]
CUTS = {LI1: MCON, MET1: VIA1, MET2: VIA2, MET3: VIA3, MET4: VIA4}
