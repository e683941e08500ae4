*------------------------------------------------------------------------------
* vs_mdac.spice  MDAC core: array, OTA and CMFB
*------------------------------------------------------------------------------
* XP is fed back from OUTP, so it drives the OTA input that lowers OUTP (INN).

.subckt vs_mdac VINP VINN VCM VREFP VREFN OUTP OUTN P1 P1E P2 RST PDS
+ UP1 DN1 MID1 UP2 DN2 MID2 UP3 DN3 MID3 NREF NB NC PB PC VDD VSS

xarray VINP VINN VCM VREFP VREFN XP XN OUTP OUTN P1 P1E P2
+      UP1 DN1 MID1 UP2 DN2 MID2 UP3 DN3 MID3 VDD VSS vs_mdac_array
xota   XN XP OUTP OUTN VCM RST CMC NB NC PB PC VDD VSS vs_ota
xcmfb  OUTP OUTN VCM NREF CMC P1 P2 PDS VDD VSS vs_cmfb

.ends vs_mdac
