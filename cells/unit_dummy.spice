* daptrim dummy unit: the unit cell's four devices, every terminal on VDDA
.subckt unit_dummy VDDA

* drawn as the unit cell, so the array's edge units see the same surroundings as the inner ones
XMS VDDA VDDA VDDA VDDA sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMC VDDA VDDA VDDA VDDA sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XSP VDDA VDDA VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN VDDA VDDA VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends unit_dummy
