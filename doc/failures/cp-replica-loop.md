# cp: replica loop limit cycle and a wandering dump node

The first rebuilt pump closed its replica loop through a one-stage amplifier, the thick-oxide adjust device and a 1 pF Miller capacitor with a 10 kohm zero resistor, and held the dump node with a two-stage buffer (0.3 pF Miller, 0.5 pF on dump). In the detector bench at tt (schematic, icp code 3) the match gate swung between 0.16 and 0.85 V, the replica's middle node fell to 0.27 V with vctrl at 0.70 V, and dump wandered by 50 to 70 mV around vctrl from one reference cycle to the next. The charge per event then read -74 fC at zero error and -178 fC at 0.40 V.

The Miller loop has its second pole at the replica's middle node, whose resistance is the output resistance of two current sources. The match node carries the gates of every adjust device (about 110 fF), which pulled that pole below the loop's unity gain at the low icp codes, and the large-signal response became a limit cycle. The two-stage buffer also rang whenever a pump event moved 24 fC through dump.

Both loops now have a single pole on a grounded capacitor. The replica amplifier drives 1 pF on match, and 10 kohm from the replica's middle node to dump lowers the gain there, so the loop is stable at every icp code. The dump buffer is a one-stage amplifier in unity gain with a 200 uA tail and 1 pF on dump. In the same bench and view the charge per event now repeats within 0.01 fC from one cycle to the next, and dump stays within 16 mV of vctrl from 0.40 to 0.70 V at tt, slow and fast.
