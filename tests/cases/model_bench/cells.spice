* The cells of bench model
* revdtc_pre, extracted by the project
* revdtc_pre
.subckt revdtc_pre VIN VSS VREF VOUT VINP VINN
.ends revdtc_pre

* revdtc_vdtc, extracted by the project
* revdtc_vdtc
.subckt revdtc_vdtc VIN VSS CLK VINP VINN PT UP DNB
.ends revdtc_vdtc

* revdtc_pass
.subckt revdtc_pass VIN VG VOUT
.ends revdtc_pass
