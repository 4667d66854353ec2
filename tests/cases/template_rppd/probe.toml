about = "the rppd probe as generated: two loads from 4.61 to 7.15 um, the lower one on NWell and pSD of its own below the band"
