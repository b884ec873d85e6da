* ==============================================================================
* tobilo.spice   Tobilo tone channel macro
* ==============================================================================

.include core.spice
.include ../build/rtl/wake_sequencer.spice

.subckt tobilo VDD VSS IREF EN LOCK IN INREF TRIM0 TRIM1 TRIM2 TRIM3 OUT READY
xaon  VDD VSS EN LOCK READY_INT LG_EN VDDA VDDD LOCK_AON EN_SYNC RUN LOCK_G READY aon
xseq  VDDD VSS LOCK_AON EN_SYNC LG_EN READY_INT wake_sequencer
xcore VDD VDDA VSS IREF LOCK_G RUN EN_SYNC IN INREF TRIM0 TRIM1 TRIM2 TRIM3 OUT core
.ends tobilo
