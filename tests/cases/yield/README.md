# Yield cases

low_margin.txt is the fixture seed_1.txt with pm_deg set to 59.9, under the phase margin row. truncated.txt holds the first 45 lines of seed_1.txt, which end before the slew bench and the finished mark.
