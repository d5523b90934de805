# Kit PCells in the layout script

These were met while drawing the core with the kit's PCells in KLayout.

- The SG13_dev library names its PCells `nmos`, `pmos`, `cmim`, `rppd`, `rhigh`, `ptap1` and `ntap1`, not by their model names. With a model name, `create_cell` returned an empty cell and printed no error.
- A PCell placed with `pya.CellInstArray` and a micron transformation lands at a thousandth of the intended offset, because that array takes database units. Use `pya.DCellInstArray`.
- The MOS PCells have no gate contact. Each cell draws a poly bar or pad with a contact beyond the active edge, with its Metal1 kept 0.18 um from the source and drain strips.
- Overlapping tap PCells merge their contacts into shapes that Cnt.a refuses, and tap strips kept apart leave pSD gaps under the minimum space (pSD.b). One pSD rectangle over each side of a ring cleared it. Resistor arrays likewise need one rectangle of pSD, nSD, EXTBlock and SalBlock over the whole array, since the edges of neighbouring strips leave gaps under the minimum spacing.
- TopMetal1 keeps 1.64 um from the unit plates (TM1.b), which sit 0.09 um inside the MIM, so a row gap of the capacitor array with one TopMetal1 bus needs at least 4.9 um. A TopMetal1 strap that leaves a top plate sideways must stay within the plate's width where they join, or the notch fails TM1.a.
