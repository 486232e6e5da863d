# Long PMOS bins stop the slow corner

The start-up pull-up in bias_gen was one PMOS of w=0.42 l=40, then w=0.42 or 1 with l=20. The first is past the kit's longest bin, and the second failed the BSIM4 parameter check at the slow corner (Pclm negative in the l=8 to 20 bins), so ngspice aborted before the operating point. Two w=0.42 l=6 devices in series give the same weak pull-up, about 1 µA, and load at every corner.
