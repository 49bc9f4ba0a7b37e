* soft_start: RC reference ramp that tracks SENSE until the bias is ready

.subckt soft_start VSET SENSE EN_H BIAS_OK VREF AVIN AGND

* run = EN_H and BIAS_OK, minimum devices at rated length
XMNA run_b EN_H mid AGND sg13_hv_nmos w=1u l=0.6u
XMNB mid BIAS_OK AGND AGND sg13_hv_nmos w=1u l=0.6u
XMPA run_b EN_H AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMPB run_b BIAS_OK AVIN AVIN sg13_hv_pmos w=1u l=0.5u
XMNI run run_b AGND AGND sg13_hv_nmos w=1u l=0.6u
XMPI run run_b AVIN AVIN sg13_hv_pmos w=2u l=0.5u

* ramp from VSET
XRSS VSET ramp AGND rppd w=1u l=173u b=0 ; 45k, 190 ns with 25k of ladder and the amplifier gate
XMRUN ramp run VREF AGND sg13_hv_nmos w=2u l=0.6u ; 2k, small beside XRSS
XCSS VREF AGND cap_cmim w=36.5u l=36.5u ; 2.0 pF

* tracking switch
XMTRK SENSE run_b VREF AGND sg13_hv_nmos w=2u l=0.6u ; 2.5 mV of charge injection into 2 pF

.ends soft_start
