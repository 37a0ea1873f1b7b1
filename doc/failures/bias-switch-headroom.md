# Bias: power-down switch in the reference branch

The switch that cuts vdd from iref was first an hv PMOS from pcas to iref with its gate on pd. At the slow corner pcas sits near 1.3 V, which leaves the PMOS too little gate drive with its gate at 0 V. The reference branch then carried only 7.9 uA, the bench sink pulled iref to -0.6 V, and the rest of the current came from the drain junction of the clamp NMOS.

The switch is now an hv NMOS (MSW, W/L 2/0.45) with its gate on pdn. Its gate drive is vdd minus the iref pin voltage (about 1.8 V at slow), and the reference carries 10.00 uA at every corner, with the iref pin at 1.25 V (slow) to 2.39 V (fast).
