# ibias shorted to the switch complements

`signoff extract` of stage 2 reported ibias with four extra gates and four extra drains, and no
nets peak0bar and peak1bar.

The metal 3 line that joins the left and right ibias trunks crossed the middle channel at its
centre, where the two complement inverters take their outputs down to the peak0bar and peak1bar
tracks in metal 3.

The join now crosses between the lower vss bar and the first track, which the inverter outputs
do not reach.
