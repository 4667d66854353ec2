about = "the rppd probe as generated: two loads, EXTBlock and SalBlock from 4.62 to 7.56 um"
