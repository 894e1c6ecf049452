* ---------------------------------------------------------------------------
* cap_arrays.sp   unit-capacitor arrays, written by scripts/cap_arrays.py
* ---------------------------------------------------------------------------
* Generated file: edit scripts/cap_arrays.py and run it again.

* sampling capacitor Cs, 40 Cu
.subckt cs_array TOP BOT
xu01    TOP  BOT  cap_cmim w=10u l=10u
xu02    TOP  BOT  cap_cmim w=10u l=10u
xu03    TOP  BOT  cap_cmim w=10u l=10u
xu04    TOP  BOT  cap_cmim w=10u l=10u
xu05    TOP  BOT  cap_cmim w=10u l=10u
xu06    TOP  BOT  cap_cmim w=10u l=10u
xu07    TOP  BOT  cap_cmim w=10u l=10u
xu08    TOP  BOT  cap_cmim w=10u l=10u
xu09    TOP  BOT  cap_cmim w=10u l=10u
xu10    TOP  BOT  cap_cmim w=10u l=10u
xu11    TOP  BOT  cap_cmim w=10u l=10u
xu12    TOP  BOT  cap_cmim w=10u l=10u
xu13    TOP  BOT  cap_cmim w=10u l=10u
xu14    TOP  BOT  cap_cmim w=10u l=10u
xu15    TOP  BOT  cap_cmim w=10u l=10u
xu16    TOP  BOT  cap_cmim w=10u l=10u
xu17    TOP  BOT  cap_cmim w=10u l=10u
xu18    TOP  BOT  cap_cmim w=10u l=10u
xu19    TOP  BOT  cap_cmim w=10u l=10u
xu20    TOP  BOT  cap_cmim w=10u l=10u
xu21    TOP  BOT  cap_cmim w=10u l=10u
xu22    TOP  BOT  cap_cmim w=10u l=10u
xu23    TOP  BOT  cap_cmim w=10u l=10u
xu24    TOP  BOT  cap_cmim w=10u l=10u
xu25    TOP  BOT  cap_cmim w=10u l=10u
xu26    TOP  BOT  cap_cmim w=10u l=10u
xu27    TOP  BOT  cap_cmim w=10u l=10u
xu28    TOP  BOT  cap_cmim w=10u l=10u
xu29    TOP  BOT  cap_cmim w=10u l=10u
xu30    TOP  BOT  cap_cmim w=10u l=10u
xu31    TOP  BOT  cap_cmim w=10u l=10u
xu32    TOP  BOT  cap_cmim w=10u l=10u
xu33    TOP  BOT  cap_cmim w=10u l=10u
xu34    TOP  BOT  cap_cmim w=10u l=10u
xu35    TOP  BOT  cap_cmim w=10u l=10u
xu36    TOP  BOT  cap_cmim w=10u l=10u
xu37    TOP  BOT  cap_cmim w=10u l=10u
xu38    TOP  BOT  cap_cmim w=10u l=10u
xu39    TOP  BOT  cap_cmim w=10u l=10u
xu40    TOP  BOT  cap_cmim w=10u l=10u
.ends cs_array

* range capacitor Cf2, 3 Cu
.subckt cf2_array TOP BOT
xu01    TOP  BOT  cap_cmim w=10u l=10u
xu02    TOP  BOT  cap_cmim w=10u l=10u
xu03    TOP  BOT  cap_cmim w=10u l=10u
.ends cf2_array
