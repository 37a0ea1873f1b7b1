# OTA: power-up transient with inductor feedback

The open-loop AC bench closes the DC loop through 1 MH inductors. In a transient run these inductors keep their initial current, so the coupling through the input gate capacitance pushed both inputs to 2.8 V when ib was switched on. The input pair turned off and the outputs settled at 1.49 V instead of vcm.

The OTA itself powers up correctly. You must run power-up and step transients with resistive unity feedback (1 kOhm from each output to the opposite input), where the outputs settle at vcm within about 0.5 us at every corner. Keep the inductor feedback for AC analysis only.
