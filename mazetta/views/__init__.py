"""Hand-over views of the blocks: the datasheet writer."""
