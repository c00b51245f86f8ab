* TACET transimpedance amplifier

* The op-amp output (AMP) has its own pin so that tia_loop can break the loop there
.subckt tia_core VDD VSS IPD VREFN_TIA RANGE OUT AMP
xbias VDD VSS VBP bias
xamp VDD VSS VREFN_TIA IPD AMP VBP tia_amp
xfeedback VDD VSS IPD OUT RANGE tia_feedback
.ends tia_core

.subckt tia VDD VSS IPD VREFN_TIA RANGE OUT
xcore VDD VSS IPD VREFN_TIA RANGE OUT OUT tia_core
.ends tia
