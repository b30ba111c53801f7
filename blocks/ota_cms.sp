.subckt ota_cms outp outn vcms vss
* CM sense, linear over the whole output swing: two equal rppd from each output to vcms
* (drawn: 40 segments of 96.15 um each, interleaved A B A B; LVS merges them in series)
XRS1 outp vcms vss rppd w=0.5u l=3846u  ; 2 Mohm (7692 sq): loads each output with 2 Mohm, A2 loses < 6 dB
XRS2 outn vcms vss rppd w=0.5u l=3846u  ; 2 Mohm, matched to XRS1 (a mismatch only moves the CM, not DM)
XCS1 vcms outp cap_cmim w=8.2u l=8.2u  ; 0.1 pF across XRS1: feed-forward zero, keeps the sense pole off the CM loop
XCS2 vcms outn cap_cmim w=8.2u l=8.2u  ; 0.1 pF, as XCS1 (bottom plates on the driven outputs)
.ends ota_cms
