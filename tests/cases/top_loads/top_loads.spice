* typed in for the top_loads tests, in the form of scripts/top_loads.py's output
.subckt top_loads VSS V1P_OTA V1P_NET V1N_OTA V1N_NET OUTP_OTA OUTP_NET OUTN_OTA OUTN_NET
c0 V1P_OTA VSS 10f
c1 V1P_NET VSS 30f
c2 V1N_OTA VSS 10f
c3 V1N_NET VSS 30f
c4 OUTP_OTA VSS 10f
c5 OUTP_NET VSS 50f
c6 OUTN_OTA VSS 10f
c7 OUTN_NET VSS 50f
.ends top_loads
