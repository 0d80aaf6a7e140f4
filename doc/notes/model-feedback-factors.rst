Feedback factor of the loop and of the noise gain
=================================================

The model bench reads the feedback factor beta = 0.943 at tt from the hold loop (|v(x)/v(out)| at
10 MHz, under the Tian probe's injection), while the noise bench's noise gain v(out)/v(vcm) is 1.039,
or 1/beta = 0.962 (both on the extracted core).

Cause: the two excite the OTA's inverting input in different ways. In the loop, X moves against a
quiet vcm. The input pair's common source then follows X by 0.40 and the folding node fold2 by 0.88,
and the OTA loads X with 43.2 fF. In the noise gain, vcm drives both inputs and X follows it. The
common source then follows by 0.82, held below 1 by the body effect, fold2 by 0.04, and the OTA loads
X with 22.2 fF. Those 21 fF are the whole difference in 1/beta (1.060 against 1.039 with Cs = 1 pF).
The figures are from the loop bench's circuit at tt with a probe in series with the OTA's inverting
input.

Each figure is right for its own use. The loop's beta sets the loop gain and its UGF. The noise gain
carries the OTA's input-referred noise to out, and the noise bench takes it for the kT/C charge on X
as well (k T G/Cs). The model therefore draws its kT/C term with the noise bench's figure and keeps
beta only in the finite-gain error of the held value, where the 2 % between the two moves a held
value by about 1 uV.
