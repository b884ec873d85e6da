* ==============================================================================
* core.spice   Tobilo analog core, bias to OUT
* ==============================================================================

.subckt core VDD VDDA VSS IREF LK RUN ISO IN INREF TRIM0 TRIM1 TRIM2 TRIM3 OUT
xbias VDDA VSS IREF LK RUN TRIM0 TRIM1 TRIM2 TRIM3 TRA TRB RUNA RUNB VBN VCASP
+     VLOOP ICH1 ICH2 IREP bias
xgm   VDDA VSS VLOOP VCASP IN INREF LK ICH1 gm
xilo1 VDDA VSS ICH1 VCASP IREF LK RUN Q1 Q1B ilo_a2p
xilo2 VDDA VSS ICH2 IREP VCASP IREF Q1 RUN RUNA RUNB Q2 Q2B TRA TRB ilo_bp
xpd   VDD VDDA VSS Q1 Q2 ISO OUT xorpd
.ends core
