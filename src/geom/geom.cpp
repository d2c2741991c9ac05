#include "geom/geom.hpp"

namespace zgs {

const char* layer_name(Layer layer)
{
    switch (layer) {
    case Layer::Activ: return "Activ";
    case Layer::GatPoly: return "GatPoly";
    case Layer::Cont: return "Cont";
    case Layer::Metal1: return "Metal1";
    case Layer::Via1: return "Via1";
    case Layer::Metal2: return "Metal2";
    case Layer::NWell: return "NWell";
    case Layer::pSD: return "pSD";
    case Layer::Metal1Pin: return "Metal1.pin";
    case Layer::Metal2Pin: return "Metal2.pin";
    case Layer::Metal1Text: return "Metal1.text";
    case Layer::Metal2Text: return "Metal2.text";
    case Layer::Boundary: return "prBoundary.boundary";
    }
    return "?";
}

}  // namespace zgs
