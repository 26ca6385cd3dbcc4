# Yield cases

low_margin.txt is the fixture seed_1.txt with pm_deg set to 59.9, under the phase margin row. truncated.txt holds the first 45 lines of seed_1.txt, which end before the slew bench and the finished mark.

recorded.csv, recorded.tsv and recorded.count were written by `tclsh tests/cases/yield/record.tcl FOLDER` in a copy of commit bcfd42e made by git archive, whose yield joined its CSV lines and took mean and sigma by its own code. They hold the CSV, the spread of each row with every digit, and the count of six runs made from the fixture logs and the cases above, one of them with ngspice's exit status 1 and one with an error line. tests/yield.test compares the present tool with them.

kill/parallel stands in for GNU parallel in a test and kills the yield that started it.
