* ==============================================================================
* comparator.sp : pulsed StrongARM comparator with SR latch
* ==============================================================================

.subckt comparator VDDA VSS INP INN CMPCLK CMP

XCORE  VDDA VSS INP innf clk outp outn comparator_core
XLOGIC VDDA VSS INN CMPCLK CMP innf clk outp outn comparator_logic

.ends comparator
