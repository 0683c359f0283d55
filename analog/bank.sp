* ==============================================================================
* bank.sp : wide-swing cascode mirror bank
* ==============================================================================

.subckt bank VDDA VSS PD PDB CALEN HALFEN RANGE RANGEB HOLD IMASTER HALF ISNK0 ISNK1 ISNK2 ISNK3 ISRC0 ISRC1 ICAL VBNREF

* The sinks and the NMOS copy share one gate voltage, so the input diode's
* own VDS cancels from the sink to copy ratio.

XMIRROR  VDDA VSS IMASTER dcp ISNK0 ISNK1 ISNK2 ISNK3 vgp ISRC0 ISRC1 dcal
+        IMASTER gnin2 IMASTER vgn vgn vgn vgn vgp vgps vgps vgp
+        vbnc vbnc vbnc vbnc vbnc vbpc vbpc vbpc vbpc bank_mirror
XCTRL    VDDA VSS PD PDB CALEN HALFEN RANGE RANGEB HOLD IMASTER HALF ICAL
+        gnin2 vgn vgp vgps vbnc vbpc dcp dcal VBNREF bank_control

.ends bank
