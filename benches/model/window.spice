* transient step and window of the model's block runs; the phasors are taken from block_settle on
.param block_step=0.2p block_stop=2n block_settle=1.2n
.csparam block_step={block_step}
.csparam block_stop={block_stop}
