# ----------------------------------------------------------------------------
# rules.drc           Kit rules that the kit's KLayout deck omits
# ----------------------------------------------------------------------------
# Run by layout/rules.py. psd.5a and licon.15 are not in sky130A_mr.drc, and
# signoff's drc passes a ring that breaks both.

source($input, $top_cell)
report("SKY130 rules outside the kit deck", $report)

diff  = input(65, 20)
tap   = input(65, 44)
poly  = input(66, 20)
licon = input(66, 44)
psdm  = input(94, 20)
npc   = input(95, 20)

# psd.5a and psd.5b, with no exception for butting taps, which the cells lack
((diff + tap).interacting(psdm).sized(0.125) - psdm)
  .output("psd.5a", "min. enclosure of diffusion or tap by psdm: 0.125 um")

# licon.15
(licon.interacting(poly).not_interacting(diff + tap).sized(0.1) - npc)
  .output("licon.15", "min. enclosure of poly licon by npc: 0.1 um")
