"""The row template, in nm. Kit facts are measured values (see the row template note), the rest follows from the rules."""

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

# KIT FACTS, MEASURED FROM sg13g2_stdcell
HEIGHT = 3780
SITE = 480
RAIL_HALF = 220          # Metal1 rails centred on the bottom and top edges
TAP_HALF = 150           # tap Activ about each edge, full width
TAP_PSD_HALF = 180       # pSD about the bottom edge, over the substrate tap
IMPLANT_OVERHANG = 70    # pSD past the cell's sides
NWELL_BOTTOM = 1750
NWELL_TOP = 4170
NWELL_OVERHANG = 240     # NWell past the cell's sides
PSD_BOTTOM = 1760        # pSD over the p devices
PSD_TOP = 3600


def device_rows(rules):
    """Lowest n diffusion edge and highest p diffusion edge, so that gates keep pSD.j and pSD.i clear."""
    n_bottom = TAP_PSD_HALF + rules.nm("pSD.j")
    p_top = PSD_TOP - rules.nm("pSD.i")
    return n_bottom, p_top

