* written by tools/make_cases.py: python3 tools/make_cases.py tests/cases --only array_samples
* victim input factor x span + offset, aggressor input in volts, one sample a 10 ns period, sample k held from 7 ns into period k - 1 with 200 ps edges
* lead 8, block 4, inside 45 mV, full scale 200 mV, distance 6 mV
* span set before sample 16
* victim Z+ Z+ Z+ Z+ Z+ Z+ Z+ Z+ Z+ Z+ Z+ Z+ Z- Z- Z- Z- P+ P+ P+ P+ P- P- P- P- N+ N+ N+ N+ N- N- N- N-
* aggressors I+ F+ I- F- I+ F+ I- F- I- F+ I+ F- F- I+ F+ I- I+ F+ I- F- F+ I+ F- I- I- F+ I+ F- F- I+ F+ I-
.subckt array_samples factor offset aggressor
vfactor factor 0 pwl(
+ 0n 0
+ 157n 0
+ 157.2n 1
+ 237n 1
+ 237.2n -1
+ 320n -1
+ )
voffset offset 0 pwl(
+ 0n 0.006
+ 117n 0.006
+ 117.2n -0.006
+ 157n -0.006
+ 157.2n 0.006
+ 197n 0.006
+ 197.2n -0.006
+ 237n -0.006
+ 237.2n 0.006
+ 277n 0.006
+ 277.2n -0.006
+ 320n -0.006
+ )
vaggressor aggressor 0 pwl(
+ 0n 0.045
+ 7n 0.045
+ 7.2n 0.2
+ 17n 0.2
+ 17.2n -0.045
+ 27n -0.045
+ 27.2n -0.2
+ 37n -0.2
+ 37.2n 0.045
+ 47n 0.045
+ 47.2n 0.2
+ 57n 0.2
+ 57.2n -0.045
+ 67n -0.045
+ 67.2n -0.2
+ 77n -0.2
+ 77.2n -0.045
+ 87n -0.045
+ 87.2n 0.2
+ 97n 0.2
+ 97.2n 0.045
+ 107n 0.045
+ 107.2n -0.2
+ 127n -0.2
+ 127.2n 0.045
+ 137n 0.045
+ 137.2n 0.2
+ 147n 0.2
+ 147.2n -0.045
+ 157n -0.045
+ 157.2n 0.045
+ 167n 0.045
+ 167.2n 0.2
+ 177n 0.2
+ 177.2n -0.045
+ 187n -0.045
+ 187.2n -0.2
+ 197n -0.2
+ 197.2n 0.2
+ 207n 0.2
+ 207.2n 0.045
+ 217n 0.045
+ 217.2n -0.2
+ 227n -0.2
+ 227.2n -0.045
+ 247n -0.045
+ 247.2n 0.2
+ 257n 0.2
+ 257.2n 0.045
+ 267n 0.045
+ 267.2n -0.2
+ 287n -0.2
+ 287.2n 0.045
+ 297n 0.045
+ 297.2n 0.2
+ 307n 0.2
+ 307.2n -0.045
+ 320n -0.045
+ )
.ends array_samples
