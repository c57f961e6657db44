* A small stand-in for the stack probes' tests: the top cell with the core and the bias, whose HBTs
* are held off by ideal sources, so that every VCB and VCE is a source voltage or a difference of two.
.subckt dewmix VCC GND RF LOIP LOIN LOQP LOQN IREF IFIP IFIN IFQP IFQN
XCORE VCC GND RF LOIP LOIN VBQ OIP OIN dewmix_core
XBIAS VCC GND IREF VBQ dewmix_bias
.ends dewmix
