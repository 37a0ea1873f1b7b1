# Shorter narrow window of the function bench

To shorten the function bench, its narrow window (half a period of f0/10, 1 ms) was to be replaced by a shorter one, with the offset and both tones fitted together by least squares. Fitted offline to the outputs of a run at typical, the window moved the figures far more than the wide window did. Starting six decay times after the second ready, a window of 500 us read pass_narrow_db -0.052 dB and range_change_offset_mv 1.75 mV, and a window of 200 us read -0.244 dB and 4.66 mV, against -0.022 dB and 1.375 mV over 1 ms. The wide window, fitted the same way, moved pass_wide_db by 0.006 dB when cut from 200 us to 40 us.

Cause: over a fraction of a period of 500 Hz the offset and the tone's cosine are nearly the same function, so the fit magnifies whatever the window holds besides the two tones. In the narrow range the differential output (outp minus outn) differs from the fit over 1 ms by up to 0.03 mV from 300 us after the range change on (from 533 us at typical), slowly enough (about one cycle per millisecond) to be taken up by the offset and the tone. In the wide range the same window length spans 100 times more of the pass tone's period.

Fix: the narrow window keeps half a period of f0/10. Starting it five decay times after ready instead of six moved the offset by 0.03 mV and the gains by under 0.003 dB, but saved only about 100 of 13,000 time points, so the wait stays at six decay times. The time of the function bench is spent mostly in its two clock bursts (about two thirds of its time points at typical).
