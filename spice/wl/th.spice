* Estimated wire loads of th (kit cparasitic, which follows the cap corner), until th is drawn.
* IN: from the pin's pad ring into the gate, about 200 um of Metal2 at ~0.1 fF/um: 20 fF.
* VH: the buffer output across the capacitor arrays to Ca, Cc and Cd, about 300 um: 30 fF.
* The buffer's own wiring (ugb_buf's ports are these nets) is counted here and in int_a, int_b.
.subckt wl_th VSS IN VH
xin IN VSS cparasitic c=20f
xvh VH VSS cparasitic c=30f
.ends wl_th
