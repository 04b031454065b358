.subckt rx_afe padp padn vga_k_0 vga_k_1 vga_k_2 vga_k_3 vga_k_4 vga_k_5 att ctle_c_0 ctle_c_1
+ ctle_c_2 mute outp outn vterm vbn vgn vcc vdd vss

* TERMINATION
xterm padp padn tapp tapn vterm vcc vss rx_term

* VGA
xvga padp padn tapp tapn vga_p vga_n ta tb tpad ttap vbn vgn vcc vdd vss vga
xdac vga_k_0 vga_k_1 vga_k_2 vga_k_3 vga_k_4 vga_k_5 att ta tb tpad ttap vgn vbn vdd vss vga_dac

* VGA TO CTLE
* about 150 um of wire a side
xwire_p vga_p vss cparasitic C=15f
xwire_n vga_n vss cparasitic C=15f

* CTLE
xctle vga_p vga_n outp outn ctle_c_0 ctle_c_1 ctle_c_2 mute vbn vcc vdd vss ctle
.ends rx_afe
