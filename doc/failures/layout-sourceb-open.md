# XRED open at sourceb

`signoff extract` of stage 2 reported an unmatched net with one nmos and one lvt drain, and a
resistor end alone on another net.

XRED's end came down in metal 3 0.7 um left of XMTB, but the sourceb line in metal 3 stopped at
XMTB's drain, 0.3 um short of it.

The sourceb line now runs on to XRED's riser.
