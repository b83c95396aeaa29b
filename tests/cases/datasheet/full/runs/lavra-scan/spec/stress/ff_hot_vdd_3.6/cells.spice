* channel, extracted by Magic
