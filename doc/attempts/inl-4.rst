Range-1 INL, attempt 4
======================

The inl bench now runs 300 ns past its last charge, because the 4 pC peak word had fallen after the end of the run at the slow corners (INL bench ending before the last peak), and the gain core is the extracted layout. With the preamp of attempt 3 the inl bench gave 0.92% at tt and 0.51% at ss_hot against the 0.3% row (inl bench, schematic except the extracted gain core). The gain per charge at tt is 0.184, 0.185, 0.186, 0.185, 0.182 and 0.179 V/pC for 0.08, 0.5, 1.2, 2, 3 and 4 pC, so the remaining error is a compression of about 3.5% from 1.2 to 4 pC. The gain-1 stage gives about 1.6% of it (preamp_lin OUT1 deviation) and the later peak of a large pulse at a fixed sampling phase part of the rest. Review cases N1 and N3 name the two causes that are left to mend: the preamp's low loop gain at the pulse frequencies and the order in which the hold capacitor's plates open.
