# Kicked driver: boost lost to the pull-up

The first cut of pfb_boostdrv released its pull-up after a fixed chain of two inverters and then kicked the boost capacitor. On a P2-sized line (160 um of switch gates, 26 um square boost capacitor, a dev deck of the clock generator and one driver) the line reached only 0.6 V at ss_cold and 1.40 V at ff_hot instead of VDD + 0.75 VCM.

## Cause

While the bottom plate of the boost capacitor sits at VSS, the pull-up charges the line and the capacitor together, about four times the line. The fixed delay ended the pull-up pulse before the line reached VDD at ss, and at ff the kick started while the pull-up gate was still only half way up, so the pull-up drained most of the kick back into VDD. A larger capacitor made both worse.

## Fix

The pulse is now timed from the line itself. A skewed inverter senses LINE at about 0.7 VDD, two more stages release the pull-up, and the kick waits until the buffered pull-up gate is back at VDD (KG = ON and DL and PUD). One cell then serves every line load. In the same dev deck the line reached 1.43 V at ss_cold, 1.51 V at tt and 1.60 V at ff_hot. The boost bench gives the figures on the real lines.
