Supply aggressor, attempt 1
===========================

The first channel let the 37 MHz supply square reach OUT9 almost unattenuated: an AC run of bias, front end and gain core from VDD to OUT9 gave 0.65 at tt, because the preamp's class-AB pull-up was tied to PRE through its Miller capacitor and its fold was referenced to VSS. The aggressor bench (schematic, a scratch copy of the deck with the first preamp and gain core, tt) gave 53,401 e against the 3000 e row.
