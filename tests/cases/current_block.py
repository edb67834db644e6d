#==============================================================================
# current_block.py       small routed block for the current-density tests
#==============================================================================

from pathlib import Path

# DEF of two LSBUF cells (tests/cases/current/lsbuf.lef), each with a VDD
# bus fed by one TopMetal1 strap, two VSS buses fed by two, and its line's
# pin on its PAD exit. The D- cell repeats the D+ cell 30 um to the right,
# on straps of its own, so that the D+ figures stand alone.
DEF = """\
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN omslope_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 55000 7560 ) ;
VIAS 4 ;
    - V4_7x30 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 290 290  + ENCLOSURE 440 140 440 140  + ROWCOL 7 30  ;
    - V4_3x30 + VIARULE via4Array + CUTSIZE 190 190  + LAYERS Metal4 Via4 Metal5  + CUTSPACING 290 290  + ENCLOSURE 440 225 440 225  + ROWCOL 3 30  ;
    - TV1_4x3 + VIARULE viaTop1Array + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 450 300 450 300  + ROWCOL 4 3  ;
    - TV1_2x3 + VIARULE viaTop1Array + CUTSIZE 420 420  + LAYERS Metal5 TopVia1 TopMetal1  + CUTSPACING 420 420  + ENCLOSURE 450 175 450 175  + ROWCOL 2 3  ;
END VIAS
COMPONENTS 2 ;
    - lsbuf_p oms_lsbuf_integrator + FIXED ( 0 0 ) N ;
    - lsbuf_m oms_lsbuf_integrator + FIXED ( 30000 0 ) N ;
END COMPONENTS
PINS 4 ;
    - DP + NET DP + DIRECTION INOUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -3500 -3180 ) ( 3500 3180 )
        + FIXED ( 21500 3780 ) N ;
    - DM + NET DM + DIRECTION INOUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -3500 -3180 ) ( 3500 3180 )
        + FIXED ( 51500 3780 ) N ;
    - VDD + NET VDD + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER TopMetal1 ( -1500 -3780 ) ( 1500 3780 )
        + FIXED ( 11000 3780 ) N ;
    - VSS + NET VSS + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER TopMetal1 ( -1500 -3780 ) ( 1500 3780 )
        + LAYER TopMetal1 ( 8500 -3780 ) ( 11500 3780 )
        + FIXED ( 6000 3780 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER
      + ROUTED Metal5 3560 + SHAPE STRIPE ( 4000 3780 ) ( 19000 3780 )
      NEW Metal4 0 + SHAPE STRIPE ( 11500 3780 ) V4_7x30
      NEW TopMetal1 3000 + SHAPE STRIPE ( 11000 0 ) ( 11000 7560 )
      NEW Metal5 0 + SHAPE STRIPE ( 11000 3780 ) TV1_4x3
      NEW Metal5 3560 + SHAPE STRIPE ( 34000 3780 ) ( 49000 3780 )
      NEW Metal4 0 + SHAPE STRIPE ( 41500 3780 ) V4_7x30
      NEW TopMetal1 3000 + SHAPE STRIPE ( 41000 0 ) ( 41000 7560 )
      NEW Metal5 0 + SHAPE STRIPE ( 41000 3780 ) TV1_4x3 ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND
      + ROUTED Metal5 1610 + SHAPE STRIPE ( 4000 945 ) ( 19000 945 )
      NEW Metal5 1610 + SHAPE STRIPE ( 4000 6615 ) ( 19000 6615 )
      NEW Metal4 0 + SHAPE STRIPE ( 11500 945 ) V4_3x30
      NEW Metal4 0 + SHAPE STRIPE ( 11500 6615 ) V4_3x30
      NEW TopMetal1 3000 + SHAPE STRIPE ( 6000 0 ) ( 6000 7560 )
      NEW TopMetal1 3000 + SHAPE STRIPE ( 16000 0 ) ( 16000 7560 )
      NEW Metal5 0 + SHAPE STRIPE ( 6000 945 ) TV1_2x3
      NEW Metal5 0 + SHAPE STRIPE ( 6000 6615 ) TV1_2x3
      NEW Metal5 0 + SHAPE STRIPE ( 16000 945 ) TV1_2x3
      NEW Metal5 0 + SHAPE STRIPE ( 16000 6615 ) TV1_2x3
      NEW Metal5 1610 + SHAPE STRIPE ( 34000 945 ) ( 49000 945 )
      NEW Metal5 1610 + SHAPE STRIPE ( 34000 6615 ) ( 49000 6615 )
      NEW Metal4 0 + SHAPE STRIPE ( 41500 945 ) V4_3x30
      NEW Metal4 0 + SHAPE STRIPE ( 41500 6615 ) V4_3x30
      NEW TopMetal1 3000 + SHAPE STRIPE ( 36000 0 ) ( 36000 7560 )
      NEW TopMetal1 3000 + SHAPE STRIPE ( 46000 0 ) ( 46000 7560 )
      NEW Metal5 0 + SHAPE STRIPE ( 36000 945 ) TV1_2x3
      NEW Metal5 0 + SHAPE STRIPE ( 36000 6615 ) TV1_2x3
      NEW Metal5 0 + SHAPE STRIPE ( 46000 945 ) TV1_2x3
      NEW Metal5 0 + SHAPE STRIPE ( 46000 6615 ) TV1_2x3 ;
END SPECIALNETS
NETS 2 ;
    - DP ( PIN DP ) ( lsbuf_p PAD ) + USE SIGNAL ;
    - DM ( PIN DM ) ( lsbuf_m PAD ) + USE SIGNAL ;
END NETS
END DESIGN
"""


def write(path, text=DEF):
    Path(path).write_text(text)
    return Path(path)
