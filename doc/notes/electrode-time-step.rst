Time step collapse with the electrode model
===========================================

With the 1 uF coupling capacitor between the skin network and the pin,
every whole-circuit transient stopped at the first CLK fall with 'timestep
too small'. Without the electrodes, or with 100 nF, the run went through.
The electrode's series chain now starts with the coupling capacitor next to
the half-cell source, then the lead resistance and the skin network. The
pin sees the same series impedance, and the matrix stays well conditioned.
