* written by tools/make_cases.py: python3 tools/make_cases.py tests/cases --only array_samples
* victim input factor x span + offset, aggressor input in volts, one sample a 10 ns period, sample k held from 7 ns into period k - 1 with 200 ps edges
* lead 14, block 5, inside 45 mV, full scale 200 mV, distance 6 mV
* victim Z+ Z+ Z+ Z+ Z+ Z+ Z+ Z+ Z+ Z+ Z+ Z+ Z+ Z+ P+ P+ P+ P+ P+ P- P- P- P- P- Z+ Z+ Z+ Z+ Z+ Z- Z- Z- Z- Z- N+ N+ N+ N+ N+ N- N- N- N- N-
* aggressors I+ F+ I- F- I+ F+ I- F- I+ F+ I- F- I+ F+ I- F- I+ F+ I- F- I+ F+ I- F- I+ F+ I- F- I+ F+ I- F- I+ F+ I- F- I+ F+ I- F- I+ F+ I- F-
.subckt array_samples factor offset aggressor
vfactor factor 0 pwl(
+ 0n 0
+ 137n 0
+ 137.2n 1
+ 237n 1
+ 237.2n 0
+ 337n 0
+ 337.2n -1
+ 440n -1
+ )
voffset offset 0 pwl(
+ 0n 0.006
+ 187n 0.006
+ 187.2n -0.006
+ 237n -0.006
+ 237.2n 0.006
+ 287n 0.006
+ 287.2n -0.006
+ 337n -0.006
+ 337.2n 0.006
+ 387n 0.006
+ 387.2n -0.006
+ 440n -0.006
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
+ 77.2n 0.045
+ 87n 0.045
+ 87.2n 0.2
+ 97n 0.2
+ 97.2n -0.045
+ 107n -0.045
+ 107.2n -0.2
+ 117n -0.2
+ 117.2n 0.045
+ 127n 0.045
+ 127.2n 0.2
+ 137n 0.2
+ 137.2n -0.045
+ 147n -0.045
+ 147.2n -0.2
+ 157n -0.2
+ 157.2n 0.045
+ 167n 0.045
+ 167.2n 0.2
+ 177n 0.2
+ 177.2n -0.045
+ 187n -0.045
+ 187.2n -0.2
+ 197n -0.2
+ 197.2n 0.045
+ 207n 0.045
+ 207.2n 0.2
+ 217n 0.2
+ 217.2n -0.045
+ 227n -0.045
+ 227.2n -0.2
+ 237n -0.2
+ 237.2n 0.045
+ 247n 0.045
+ 247.2n 0.2
+ 257n 0.2
+ 257.2n -0.045
+ 267n -0.045
+ 267.2n -0.2
+ 277n -0.2
+ 277.2n 0.045
+ 287n 0.045
+ 287.2n 0.2
+ 297n 0.2
+ 297.2n -0.045
+ 307n -0.045
+ 307.2n -0.2
+ 317n -0.2
+ 317.2n 0.045
+ 327n 0.045
+ 327.2n 0.2
+ 337n 0.2
+ 337.2n -0.045
+ 347n -0.045
+ 347.2n -0.2
+ 357n -0.2
+ 357.2n 0.045
+ 367n 0.045
+ 367.2n 0.2
+ 377n 0.2
+ 377.2n -0.045
+ 387n -0.045
+ 387.2n -0.2
+ 397n -0.2
+ 397.2n 0.045
+ 407n 0.045
+ 407.2n 0.2
+ 417n 0.2
+ 417.2n -0.045
+ 427n -0.045
+ 427.2n -0.2
+ 440n -0.2
+ )
.ends array_samples
