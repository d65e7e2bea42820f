# Trim array plate spacing

The first drawn trim array placed the unit capacitors at 10.46 um, the pitch that the kit notes give for an array whose bottom plates form one Metal5 sheet. The kit's KLayout deck (DRC of signoff/trim_array.toml) flagged M5.f between neighbouring bottom plates.

## Cause
Our array is not one sheet. Each trim bit has its own bottom-plate net, and a Metal5 plate wider than 10 um needs 0.6 um to a plate of another net. With 9.12 um units the plates are 10.32 um wide, so the note's pitch leaves too little room wherever two bits meet.

## Fix
The pitch is the unit plus both plate borders plus 1.2 um, 11.52 um in all (layout/trim_array.py). The wider gap also lowers the sidewall capacitance between bottom plates. DRC of signoff/trim_array.toml passes on b85163c and later.
