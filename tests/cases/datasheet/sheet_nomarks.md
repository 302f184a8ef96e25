# Datasheet (test) without markers
